import pytest

from measure import MeasureError
from measure import netlist as spice

SCHEMATIC = "circuits/dfb_core.spice"
FLAT = "tests/cases/dfb_core_flat.spice"


@pytest.fixture(params=[SCHEMATIC, FLAT])
def core(request, cases):
    return spice.subcircuit((cases.parent.parent / request.param).read_text(), "dfb_core")


def flat(cases):
    return spice.subcircuit((cases / "dfb_core_flat.spice").read_text(), "dfb_core")


def on(subcircuit, *nets):
    return sorted(item.name for item in subcircuit.elements if all(spice.touches(item, {net}) for net in nets))


def element(subcircuit, name):
    return next(item for item in subcircuit.elements if item.name == name)


# reading

def test_flat_core_is_read_with_continuations(cases):
    core = flat(cases)
    assert core.ports == ["vdd", "vss", "rfin", "outp", "outn", "vb_cg", "vb_cs", "vb_casc", "vb3", "vb4", "dfb_hold"]
    assert len(core.elements) == 33
    assert element(core, "x11").nodes == ["vdd", "outn", "vss"]
    assert element(core, "x11").rest == ["w=8.82u", "l=2u", "b=0"]
    assert element(core, "x12").rest[-1] == "ps=16.14u"
    assert element(core, "cw5").kind == "cap" and element(core, "rw0").kind == "res"
    assert element(core, "x13").kind == "mos" and element(core, "x13").polarity == "p"


def test_inline_comments_and_case(tmp_path):
    text = ".SUBCKT Cell A B\nXR1 A B vss RPPD w=1u l=2u ; note\n* comment\nC1 a b 1f\n.ENDS Cell\n"
    cell = spice.subcircuit(text, "cell")
    assert cell.ports == ["a", "b"]
    assert [item.text() for item in cell.elements] == ["xr1 a b vss rppd w=1u l=2u", "c1 a b 1f"]


@pytest.mark.parametrize("text, message", [
    (".subckt other a\nr1 a 0 1\n.ends\n", "no .subckt dfb_core"),
    (".subckt dfb_core a\nr1 a 0 1\n", "has no .ends"),
    (".subckt dfb_core a\n.ends\n", "is empty"),
    (".subckt dfb_core a\nv1 a 0 1\n.ends\n", "unsupported type"),
    (".subckt dfb_core a\nr1 a 1\n.ends\n", "fewer than two nodes"),
    (".subckt dfb_core a\nx1 a w=1u b\n.ends\n", "cannot tell the nodes"),
    (".subckt dfb_core a\n.param x=1\nr1 a 0 1\n.ends\n", "unexpected card"),
    (".subckt dfb_core a\nr1 a 0 1\n.ends\n.subckt dfb_core a\nr1 a 0 1\n.ends\n", "2 definitions"),
    ("+ r1 a 0 1\n", "continuation line"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        spice.subcircuit(text, "dfb_core")


# loads and coupling, found by net

def test_loads_and_couplers(core):
    assert spice.loads(core) == {"g3": "outp", "g4": "outn"}
    source, couplers = spice.coupling(core, "g3")
    assert source == "outn"
    source, couplers = spice.coupling(core, "g4")
    assert source == "outp"


def test_couplers_of_the_flat_core_include_wire_capacitance(cases):
    core = flat(cases)
    assert sorted(item.name for item in spice.coupling(core, "g3")[1]) == ["cw0", "x14"]
    assert sorted(item.name for item in spice.coupling(core, "g4")[1]) == ["cw5", "x16"]


def test_coupling_on_its_own_output_is_cut_there(cases):
    text = (cases.parent.parent / SCHEMATIC).read_text().replace("xcc4 outp g4", "xcc4 outn g4")
    core = spice.subcircuit(text, "dfb_core")
    source, couplers = spice.coupling(core, "g4")
    assert source == "outn"
    assert [item.name for item in couplers] == ["xcc4"]
    cut = spice.broken(core, {"g3": "vss", "g4": "vss"}, "cut")
    assert {spice.base(node) for node in element(cut, "xcc4").nodes} == {"g4", "vss"}


def test_gate_without_a_mim_coupler_is_refused(cases):
    text = (cases.parent.parent / SCHEMATIC).read_text().replace("xcc4 outp g4", "xcc4 outp vss")
    core = spice.subcircuit(text, "dfb_core")
    with pytest.raises(MeasureError, match="expected one output coupled to the load gate g4"):
        spice.coupling(core, "g4")


def test_core_without_a_load_is_refused(cases):
    text = (cases.parent.parent / SCHEMATIC).read_text().replace("xm4 outn g4 vdd", "xm4 outn g4 d2")
    with pytest.raises(MeasureError, match="one PMOS load gate on each output"):
        spice.loads(spice.subcircuit(text, "dfb_core"))


# cut core

def test_cut_moves_every_coupler_off_the_output(core):
    cut = spice.broken(core, {"g3": "vss", "g4": "vss"}, "dfb_core_cut")
    assert cut.ports == core.ports
    for gate, source in (("g3", "outn"), ("g4", "outp")):
        couplers = [item.name for item in spice.coupling(core, gate)[1]]
        for name in couplers:
            moved = element(cut, name)
            assert moved.kind == "cap"
            assert {spice.base(node) for node in moved.nodes} == {gate, "vss"}
        # only copies join the output to a gate net now
        assert all(name.endswith("_copy") for name in on(cut, source) if any(
            spice.base(node).startswith(gate) for node in element(cut, name).nodes))


def test_cut_copies_the_whole_gate_branch(core):
    cut = spice.broken(core, {"g3": "vss", "g4": "vss"}, "dfb_core_cut")
    for gate, source in (("g3", "outn"), ("g4", "outp")):
        branch = [item for item in core.elements if spice.touches(item, {gate})]
        copies = [element(cut, f"{item.name}_copy") for item in branch]
        assert len(copies) == len(branch) > 3
        for original, copy in zip(branch, copies):
            assert copy.model == original.model and copy.rest == original.rest
            assert not spice.touches(copy, {gate})
            if copy.kind == "mos" and spice.base(original.nodes[1]) == gate:
                # a load gate alone, its channel on its bulk
                assert copy.nodes[0] == copy.nodes[2] == copy.nodes[3] == "vdd"
                assert spice.base(copy.nodes[1]) == f"{gate}_copy"
        hanging = [copy for copy in copies if spice.touches(copy, {source})]
        assert {item.name for item in hanging} == {f"{item.name}_copy" for item in spice.coupling(core, gate)[1]}
        # the real gate keeps its bias resistor, hold switch and load
        assert len([item for item in cut.elements if spice.touches(item, {gate})]) == len(branch)


def test_cut_ties_other_signal_ends_to_ground(cases):
    cut = spice.broken(flat(cases), {"g3": "vss", "g4": "vss"}, "dfb_core_cut")
    assert element(cut, "cw1_copy").nodes == ["g3_copy", "vss"]
    assert element(cut, "x18_copy").nodes == ["g3_copy", "dfb_hold", "vb3", "vss"]
    assert element(cut, "rw0_copy").nodes == ["g4_copy", "g4_copy__1"]
    assert element(cut, "x10_copy").nodes == ["vdd", "g3_copy", "vdd", "vdd"]


def test_loop_break_drives_a_new_port(core):
    opened = spice.broken(core, {"g4": "loop_test"}, "dfb_core_open", ["loop_test"])
    assert opened.ports[-1] == "loop_test" and len(opened.ports) == len(core.ports) + 1
    driven = on(opened, "loop_test")
    assert driven == sorted(item.name for item in spice.coupling(core, "g4")[1])
    # the other coupling is untouched
    assert on(opened, "outn", "g3") == on(core, "outn", "g3")


# noise groups

def test_noise_groups_by_net(core):
    groups = spice.noise_groups(core)
    found = {}
    for name, group in groups.items():
        found.setdefault(group, []).append(name)
    for group in ("m1", "m2", "m2c", "m3", "m4", "r5", "rp3", "rp4", "rg2"):
        assert found[group]
    assert len(found["rb"]) == 2
    assert all(spice.touches(element(core, name), {"rfin"}) for name in found["m1"] + found["r5"])


def test_noise_groups_of_the_flat_core(cases):
    groups = spice.noise_groups(flat(cases))
    assert groups["x0"] == groups["x1"] == "m1"
    assert groups["x3"] == groups["x4"] == "m2"
    assert groups["x9"] == groups["x10"] == "m3"
    assert groups["x12"] == groups["x13"] == "m4"
    assert groups["x11"] == "rp4" and groups["x8"] == "rp3" and groups["x2"] == "r5"
    assert groups["x15"] == groups["x17"] == "rb"
    assert groups["x18"] == groups["x19"] == groups["rw0"] == groups["x14"] == "other"


# parents

def test_swap_model_adds_ports(cases):
    top = (cases.parent.parent / "circuits" / "lna_top.spice").read_text()
    analog = spice.subcircuit(top, "lna_analog")
    assert spice.instance(analog, "dfb_core") == "xcore"
    opened = spice.swap_model(analog, "dfb_core", "dfb_core_open", "lna_analog_open", ["loop_test"])
    assert opened.ports == analog.ports + ["loop_test"]
    core = element(opened, "xcore")
    assert core.model == "dfb_core_open" and core.nodes[-1] == "loop_test"
    assert element(opened, "xbias") == element(analog, "xbias")
    with pytest.raises(MeasureError, match="0 instances of missing_cell"):
        spice.instance(analog, "missing_cell")
