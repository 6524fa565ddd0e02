cal_logic through d_cosim: search against a stand-in balance

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/lna_top.spice

.param vdd=1.2
.param target=16

vdd vdd 0 {vdd}
vtarget target 0 {target}

* clock and reset through 100 ohm, rising clock edges at 10 ns + k * 50 ns
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 2u 0 2.0005u {vdd})
rrst rst_src rst_n 100

xlogic vdd 0 clk rst_n cmp trim4 trim3 trim2 trim1 trim0 trim4_b trim3_b trim2_b trim1_b trim0_b cal_done strobe dfb_hold cal_logic

* test stand-in for the LNA and comparator, not part of the IP: cmp is 1
* while the code is at most target, so the balance flips between target and
* target + 1. A flip-flop clocked by clk AND strobe holds the sign as the
* comparator's latch would.
bbalance balance 0 v = (16*u(v(trim4)-{vdd/2}) + 8*u(v(trim3)-{vdd/2}) + 4*u(v(trim2)-{vdd/2}) + 2*u(v(trim1)-{vdd/2}) + u(v(trim0)-{vdd/2}) < {target}+0.5) ? {vdd} : 0
xand strobe_clk clk strobe vdd 0 sg13g2_and2_1
abench_adc [balance strobe_clk] [balance_d strobe_clk_d] bench_adc
alatch balance_d strobe_clk_d null null sign_d null bench_latch
abench_dac [sign_d] [sign] bench_dac
xbuf_cmp cmp sign vdd 0 sg13g2_buf_1
.model bench_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model bench_latch d_dff clk_delay=100p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p
.model bench_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p

* loads
xw_trim4 trim4 0 cparasitic c=20f
xw_trim3 trim3 0 cparasitic c=20f
xw_trim2 trim2 0 cparasitic c=20f
xw_trim1 trim1 0 cparasitic c=20f
xw_trim0 trim0 0 cparasitic c=20f
xw_done cal_done 0 cparasitic c=5f
xw_hold dfb_hold 0 cparasitic c=10f

.option method=gear reltol=1e-4
.save v(vdd) v(target) v(clk) v(rst_n) v(cmp) v(strobe) v(cal_done) v(dfb_hold) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trim4_b) v(trim3_b) v(trim2_b) v(trim1_b) v(trim0_b)

.control
set num_threads=1
tran 1n 5u

let supply = -1
let code = -1
meas tran supply find v(vdd) at=1u
meas tran code find v(target) at=1u
let half = supply / 2

* edge 1 is the first rising clock edge after the release, at 2.01 us
let done_time = -1
meas tran done_time when v(cal_done)=$&half rise=1
let edge = floor((done_time - 2.01u) / 50n + 1e-3) + 1

* levels in reset (1.9 us) and after the search (4.9 us)
let reset_code = 0
let found = 0
let complements = 0
let undefined = 0
let weight = 16
foreach name trim4 trim3 trim2 trim1 trim0
  let early = -1
  let level = -1
  let level_b = -1
  meas tran early find v($name) at=1.9u
  meas tran level find v($name) at=4.9u
  meas tran level_b find v({$name}_b) at=4.9u
  if early gt half
    let reset_code = reset_code + weight
  end
  if level gt half
    let found = found + weight
  end
  if (level gt half) eq (level_b gt half)
    let complements = complements + 1
  end
  let undefined = undefined + (abs(early - half) lt 0.4 * supply) + (abs(level - half) lt 0.4 * supply)
  let weight = weight / 2
end
foreach name cal_done strobe
  let early = -1
  meas tran early find v($name) at=1.9u
  let undefined = undefined + (early lt 0) + (early gt 0.1 * supply)
end

* the feedback hold is up in reset and down from edge 10 after the release (2.46 us)
let hold_early = -1
let hold_late = -1
meas tran hold_early find v(dfb_hold) at=1.9u
meas tran hold_late find v(dfb_hold) at=2.5u
let undefined = undefined + (hold_early lt 0.9 * supply) + (hold_late gt 0.1 * supply)

if (found eq code) and (edge eq 46) and (complements eq 0) and (reset_code eq 16) and (undefined eq 0)
  echo "pass: target $&code, code $&found, cal_done at edge $&edge"
else
  echo "fail: target $&code, code $&found, cal_done at edge $&edge, reset code $&reset_code, $&complements bad complements, $&undefined bad levels"
end
.endc

.end
