import pytest

from measure import MeasureError, flow

# paths as OpenROAD 26Q2 prints them for sar_search, cut to their headers and slack lines

RECOVERY_SLOW = """Startpoint: reset_sync_n$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: strobe$_DFF_NN0_ (recovery check against rising-edge clock clk')
Path Group: asynchronous
Path Type: max
Corner: slow

                           24.879   data required time
                           -0.866   data arrival time
-----------------------------------------------------------------------------
                           24.013   slack (MET)


"""

OUTPUT_SLOW = """Startpoint: strobe$_DFF_NN0_ (rising edge-triggered flip-flop clocked by clk')
Endpoint: strobe (output port clocked by clk)
Path Group: clk
Path Type: max
Corner: slow

                           48.206   data required time
                          -25.809   data arrival time
-----------------------------------------------------------------------------
                           22.397   slack (MET)


"""

PATH_DELAY_SLOW = """Startpoint: rst_n (input port)
Endpoint: reset_meta$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Path Group: path delay
Path Type: max
Corner: slow

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000 ^ input external delay
   0.022    0.022 ^ rst_n (in)
   0.135    0.157 ^ input3/X (sg13g2_buf_1)
   0.000    0.157 ^ reset_meta$_DFF_PN0_/RESET_B (sg13g2_dfrbpq_1)
            0.157   data arrival time

  10.000   10.000   max_delay
  -0.217    9.783   library recovery time
            9.783   data required time
-----------------------------------------------------------
            9.783   data required time
           -0.157   data arrival time
-----------------------------------------------------------
            9.626   slack (MET)


"""

REMOVAL_FAST = """Startpoint: reset_sync_n$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: searching$_DFF_PN0_ (removal check against rising-edge clock clk)
Path Group: asynchronous
Path Type: min
Corner: fast

                            0.124   data required time
                           -0.321   data arrival time
-----------------------------------------------------------------------------
                            0.196   slack (MET)


"""

HOLD_FAST = """Startpoint: trim[3]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: trim[3] (output port clocked by clk)
Path Group: clk
Path Type: min
Corner: fast

                            0.200   data required time
                           -0.317   data arrival time
-----------------------------------------------------------------------------
                            0.117   slack (MET)


"""

HOLD_VIOLATED = HOLD_FAST.replace("0.117   slack (MET)", "-0.042   slack (VIOLATED)")

ROUTE_REPORT = """violation type: Metal Spacing
\tsrcs: net:_042_
\tbbox = (23.4150, 42.9400) - (23.6200, 43.1150) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:clknet_0_clk net:_008_
\tbbox = (55.3000, 47.3100) - (55.5800, 48.0250) on Layer Metal2
violation type: Short
\tsrcs: net:net3 net:pointer\\[0\\]
\tbbox = (57.0200, 46.9400) - (57.2200, 47.1400) on Layer Metal2
"""


def drc_report(*items):
    entries = "".join(
        f"  <item>\n   <tags/>\n   <category>'{rule}'</category>\n   <cell>sar_search</cell>\n"
        f"   <visited>false</visited>\n   <multiplicity>{count}</multiplicity>\n   <comment/>\n   <image/>\n"
        f"   <values>\n    <value>polygon: (0,0;0,110;110,110;110,0)</value>\n   </values>\n  </item>\n"
        for rule, count in items)
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
            " <description>design rules: sg13g2_maximal | layout cell: sar_search</description>\n"
            " <top-cell>sar_search</top-cell>\n <categories>\n </categories>\n"
            f" <items>\n{entries} </items>\n</report-database>\n")


# slack

@pytest.mark.parametrize("paths", [RECOVERY_SLOW + OUTPUT_SLOW, OUTPUT_SLOW + RECOVERY_SLOW])
def test_setup_slack_is_the_least(paths):
    assert flow.worst_slack(paths, "slow") == pytest.approx(22.397)


@pytest.mark.parametrize("paths", [RECOVERY_SLOW + PATH_DELAY_SLOW + OUTPUT_SLOW, OUTPUT_SLOW + PATH_DELAY_SLOW + RECOVERY_SLOW])
def test_max_delay_path_counts_as_setup(paths):
    assert flow.worst_slack(paths, "slow") == pytest.approx(9.626)


@pytest.mark.parametrize("paths", [REMOVAL_FAST + HOLD_FAST, HOLD_FAST + REMOVAL_FAST])
def test_hold_slack_is_the_least(paths):
    assert flow.worst_slack(paths, "fast") == pytest.approx(0.117)


@pytest.mark.parametrize("paths", [REMOVAL_FAST + HOLD_VIOLATED, HOLD_VIOLATED + REMOVAL_FAST])
def test_violated_slack_is_negative(paths):
    assert flow.worst_slack(paths, "fast") == pytest.approx(-0.042)


def test_path_at_the_other_corner():
    with pytest.raises(MeasureError, match="timed at corner slow, not fast"):
        flow.worst_slack(REMOVAL_FAST + OUTPUT_SLOW, "fast")


def test_path_without_corner():
    with pytest.raises(MeasureError, match="timed at corner none, not slow"):
        flow.worst_slack(OUTPUT_SLOW.replace("Corner: slow\n", ""), "slow")


def test_no_paths():
    with pytest.raises(MeasureError, match="no timing path"):
        flow.worst_slack("No paths found.\n", "slow")
    with pytest.raises(MeasureError, match="no timing path"):
        flow.worst_slack("", "fast")


def test_garbled_slack():
    with pytest.raises(MeasureError, match="0 slack lines"):
        flow.worst_slack(OUTPUT_SLOW.replace("22.397   slack (MET)", "22.397   slack"), "slow")
    with pytest.raises(MeasureError, match="unreadable slack"):
        flow.worst_slack(OUTPUT_SLOW.replace("22.397", "22.3.97"), "slow")


def test_slack_against_its_mark():
    with pytest.raises(MeasureError, match="marked MET"):
        flow.worst_slack(HOLD_FAST.replace("0.117   slack (MET)", "-0.117   slack (MET)"), "fast")
    with pytest.raises(MeasureError, match="marked VIOLATED"):
        flow.worst_slack(HOLD_FAST.replace("0.117   slack (MET)", "-0.000   slack (VIOLATED)"), "fast")


# detailed routing

def test_route_violations_counted():
    assert flow.route_violations(ROUTE_REPORT) == 3


def test_empty_route_report_has_none():
    assert flow.route_violations("") == 0


def test_garbled_route_report():
    with pytest.raises(MeasureError, match="line 1 .* no part of a violation"):
        flow.route_violations("\tsrcs: net:_042_\n")
    with pytest.raises(MeasureError, match="line 4 .* no part of a violation"):
        flow.route_violations(ROUTE_REPORT.replace("violation type: Metal Spacing\n\tsrcs: net:clk", "Metal Spacing\n\tsrcs: net:clk"))


# final layout

def test_drc_items_counted_with_multiplicity():
    assert flow.drc_errors(drc_report(("M1.b", 1), ("M2.b", 3))) == 4
    assert flow.drc_errors(drc_report(("M2.b", 3), ("M1.b", 1))) == 4


def test_clean_drc_report():
    assert flow.drc_errors(drc_report()) == 0


def test_garbled_drc_report():
    with pytest.raises(MeasureError, match="unreadable DRC report"):
        flow.drc_errors(drc_report(("M1.b", 1))[:-40])
    with pytest.raises(MeasureError, match="no KLayout report database"):
        flow.drc_errors("<report-database><categories/></report-database>")
    with pytest.raises(MeasureError, match="multiplicity 'two'"):
        flow.drc_errors(drc_report(("M1.b", "two")))


# reports on disk

def test_missing_report(tmp_path):
    with pytest.raises(MeasureError, match="no such report"):
        flow.read_report(tmp_path / "6_setup_slow.rpt")


def test_report_read(tmp_path):
    path = tmp_path / "6_hold_fast.rpt"
    path.write_text(HOLD_FAST)
    assert flow.worst_slack(flow.read_report(path), "fast") == pytest.approx(0.117)
