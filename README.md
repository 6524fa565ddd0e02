# sensorpatch_lna

sensorpatch_lna is a self-calibrating, inductorless balun low-noise amplifier for the 400 to 900 MHz telemetry receiver of a wearable sensor patch, on IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim), from one 1.08 to 1.32 V supply. A common-gate (CG) stage and a cascoded common-source (CS) stage share the single-ended 50 ohm input. Each output load is a triode PMOS with an rppd across it: the rppd carries most of the current and sets the output conductance, and the PMOS supplies the feedback transconductance. Each load's gate is driven from the other stage's output through a cap_cmim coupling capacitor, biased through rppd. This double feedback raises the gain, while the channel noise of the CG device still appears in phase at both outputs and cancels differentially. Cancellation rests on balance, so at power-up a 5-bit successive-approximation search sets a PMOS current DAC that trims the CS stage current through its replica in the bias block, until a StrongARM comparator sees the two output DC levels equal. No trim device sits on the RF outputs.

The circuit is transistor level throughout: four analog blocks as hand-written SPICE subcircuits (the DAC typed out by a short script), the search in synthesisable SystemVerilog run by Icarus inside ngspice through d_cosim, and kit logic cells (sg13g2) at every boundary between them. The core and the DAC are drawn with the kit's PCells and are signed off from their extracted netlists, which hold wiring capacitance only.

## Block diagram

```
              vdd
   +-----------+-------------------------------+
   | M3 (CG load) || Rp3     M4 (CS load) || Rp4
   |  gate <--Cc3-- outn      gate <--Cc4-- outp
 outp (CG drain)           outn (CS drain) -- Cn to vss
   |                         |
   M1 CG (gate vb_cg)        M2c cascode (gate vb_casc)
   |                         M2 CS (gate via Cin and Rg2 from vb_cs)
   |                         |
 rfin ----+------------------+              cal_logic (SAR, 20 MHz) <-- cmp
   |                                             | trim[4:0]
   R5 sink (rppd)                                v
   |                     trim_dac (PMOS units) --> CS replica in bias_gen --> vb_cs
  vss        bias_gen: iref -> vb_cg (M1 replica), vb_casc, vb3 and vb4 (replica loops), vb_cs
             balance_comparator: rppd/cmim filters on outp, outn -> StrongARM -> SR latch -> cmp
```

| Block | File | Contents |
|---|---|---|
| dfb_core | circuits/dfb_core.spice | M1 (180 um) and its 280 ohm rppd sink, M2 (600 um) with its cascode M2c, M3 with Rp3 and M4 with Rp4, Cc3 and Cc4 with their rppd gate bias and hold switches, Cin (10 pF) and Rg2 (2.6 kohm), Cn (0.4 pF), decoupling of vb_cg and vb_casc; drawn |
| bias_gen | circuits/bias_gen.spice | cascoded mirrors from iref, a 1/24 replica of M1 over 24 times R5 for vb_cg, a 1/20 replica of M2 with its cascode for vb_cs, the cascode gate, and a replica loop for each load gate (a scaled load with its rppd, held at vdd less a drop of about 0.31 V at typical by a two-stage amplifier; the drop is an rppd current plus a divided PMOS diode voltage less an injection that rises with vdd, so it follows the rppd corner only in part and falls at the high supply) |
| trim_dac | circuits/trim_dac.spice | 31 unit PMOS sources of 2.1 uA and a half unit, each steered into the CS replica (trim_in) or dumped, with a ring of dummies (typed out by tools/gen_trim_dac.py); drawn |
| balance_comparator | circuits/balance_comparator.spice | rppd and cmim low-pass on each input, StrongARM latch, SR latch, output driver |
| lna_top | circuits/lna_top.spice | lna_analog (the four blocks), cal_logic (bridges, d_cosim and kit buffers) and the kit and2 that gates the comparator clock |
| sar_search | rtl/sar_search.sv | the search; rtl/sar_cosim.sv packs its ports into the two d_cosim vectors |

## Results

The figures come from the whole sign-off run of commit ccff160 at the four corners of the specification: `make test` in .ci/run on a clean clone with an empty HOME (20 min 19 s on 8 cores, 125 minutes of CPU time). trim_dac and dfb_core ended in SIGNOFF PASS, and lna in SIGNOFF OPEN, whose one open item is the project's IIP3 row at tt (-4.97 dBm against -4 dBm, listed in signoff/pending). The extracted columns simulate dfb_core and trim_dac from the netlists that signoff extracts from their drawn layouts, which hold wiring capacitance only, with bias_gen, the comparator and the logic as schematic. The schematic columns come from `signoff sim signoff/lna.toml ac noise --schematic` on the same circuits, in which the drawn leaves carry no wiring. The figures with wire resistance are under Wiring of the core, below. signoff/pending holds that IIP3 row, the misses of the margin over the whole range outside CI (the plan's 1.26 GHz bandwidth floor with wire resistance at ss_cold and ss_cold_high, the boost and bias margins at two crossings, the NF budget at ff_cold), one written exception (the rule scripts) and the gain steps, which are not built yet; `make test` prints it first. doc/datasheet.md, written by `make datasheet` from the same run, gives every row at each corner with its label (model, schematic, extracted core, RTL or routed logic), together with the plots and the open items.

| Row | Limit | tt sch / ext | ss_cold sch / ext | ss_hot sch / ext | ff_cold sch / ext |
|---|---|---|---|---|---|
| Gain at 900 MHz, dB (ac) | at least 16 | 19.04 / 18.51 | 20.49 / 19.87 | 18.81 / 18.25 | 19.11 / 18.63 |
| Noise figure at 900 MHz, dB (noise) | at most 4.5 | 3.27 / 3.36 | 2.56 / 2.63 | 3.54 / 3.63 | 3.08 / 3.16 |
| Worst S11, 0.4 to 0.9 GHz, dB (ac) | at most -8 | -10.88 / -9.79 | -10.21 / -9.27 | -10.08 / -9.10 | -11.68 / -10.53 |
| Upper -3 dB frequency, GHz (ac) | at least 1.2 | 1.85 / 1.58 | 1.49 / 1.29 | 1.64 / 1.41 | 2.12 / 1.80 |
| Upper -3 dB frequency of the gain from the source EMF, GHz (ac, stretch) | none | 1.30 / 1.12 | 1.04 / 0.91 | 1.15 / 0.99 | 1.50 / 1.29 |
| Gain boost of the double feedback, dB (ac) | at least 1.5 | 1.91 / 1.77 | 2.14 / 1.95 | 1.74 / 1.60 | 2.08 / 1.95 |
| outp against outn, dB (ac) | within 1 | -0.08 / -0.21 | -0.40 / -0.59 | -0.18 / -0.34 | 0.03 / -0.07 |
| Phase from antiphase, degrees (ac) | within 10 | -4.9 / -6.4 | -6.0 / -7.6 | -4.6 / -6.1 | -4.7 / -6.1 |

The bandwidth row takes the gain from v(rfin), as the gain row does. The gain from the source EMF is 6 dB lower at match and falls earlier, because the input's own pole sits in it.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Loop gain of the cross-coupled loads (loop) | at most 1 | 0.068 | 0.097 | 0.066 | 0.069 |
| Least input conductance, mS (loop) | at least 0 | 14.7 | 13.8 | 12.8 | 16.9 |
| Recovery after bursts up to 0 dBm and 5 % supply steps, ns (overload) | at most 200 | 144 | 159 | 156 | 131 |
| Limit cycle after the overload record (overload) | none | none | none | none | none |
| Bias settling after the ramp, ns (startup) | at most 1000 | 451 | 451 | 451 | 451 |
| Calibration cycles from reset release (startup) | at most 48 | 46 | 46 | 46 | 46 |
| Offset before calibration, code 10000, mV (startup, stretch) | none | 1.28 | 2.74 | 0.69 | 1.38 |
| Offset after calibration, mV (startup) | at most 12 | 0.005 | 1.24 | 0.68 | 0.21 |
| Tone gain after calibration, dB (startup) | at least 16 | 18.51 | 19.92 | 18.24 | 18.63 |
| Offset after calibration, 20 mismatch samples at tt, mV | at most 12 | 3.45 worst | | | |
| Tone gain, full record, dB (sim) | at least 16 | 18.51 | | | |
| Supply power, reference included, mW (sim) | at most 12 | 9.37 | | | |
| Comparator offset sigma, 30 samples at tt, mV | at most 3 | 1.50 | | | |
| Noise figure at tt, dB (stretch) | at most 3.5 | 3.36 extracted | | | |
| Model gain against the extracted core at 900 MHz, dB (model) | at most 1 | 0.015 | 0.012 | 0.018 | 0.008 |
| IIP3 at 900 MHz, dBm (model, stretch) | at least -14 | -4.33 | | | |
| IIP3 at 900 MHz, -36 dBm a tone, dBm (twotone, extracted core) | at least -4 (project row, pending) | -4.97 | | | |
| Slope of the third-order products, -36 to -30 dBm, dB/dB (twotone) | 2.7 to 3.3 | 2.89 | | | |
| Model IIP3 against the extracted core, larger of the two levels, dB (twotone) | at most 2 | 0.65 | | | |
| Largest trim step error of the model's curve, LSB (model) | at most 0.5 | 0.028 | 0.025 | 0.025 | 0.030 |
| Model's final code against the search on the extracted core's trim curve, codes (model) | at most 1 | 0 | 0 | 0 | 0 |
| Model's offset after its start-up rerun, LSB (model) | at most 1 | 0.007 | 0.46 | 0.27 | 0.09 |
| Failed checks of the logic bench, of 3071 (logic) | at most 0 | 0 | | | |
| Unknown outputs in the reset test, of 8013 samples (logic) | at most 0 | 0 | | | |
| Setup slack at the slow corner, hold slack at the fast corner, ns (flow) | at least 0 | 9.626, 0.117 | | | |
| Setup slack at the fast corner, hold slack at the slow corner, ns (flow) | at least 0 | 9.850, 0.359 | | | |
| Routing and DRC violations of the search (flow) | at most 0 | 0 | | | |

Over the 20 mismatch samples the offset before calibration ran from -17.7 to +14.7 mV and the codes from 9 to 21, against -30.7 to +23.6 mV and 3 to 24 in the run of commit 350788a, with the same seeds. Between the two runs the bias mirrors' cascodes grew and the load drop reference changed; which change narrowed the spread was not isolated. The project's own rows are met at every corner: operating-point margins of at least 30 mV for every mirror, cascode and loop device (the least is 31.5 mV, mnc1 at ss_hot), load-gate biases vb3 and vb4 of at least 0.1 V (the least is 0.137 V, vb4 at ss_cold, and 0.116 V over 8 mismatch samples of the op bench there), the loads' gm over their whole conductance at most 0.45, trim reach at least 30 mV either way (the least is 33.6 mV, ff_cold), bias-loop phase margin and gain, bit settling, bias start-up and current (598.4 uA at tt), and the DAC's full scale at its real unit (64.2 to 65.7 uA over the four corners). signoff/lna.toml lists them.

The drawn leaves pass DRC with zero errors and match LVS in their own configurations (`signoff run signoff/dfb_core.toml`, `signoff run signoff/trim_dac.toml`). Their areas, as signoff prints them, are 35239 um2 for dfb_core and 6404 um2 for trim_dac (41643 um2 in all). doc/layout_core.png shows both cells, drawn by tools/plot_layout.py from build/layout/.

## Wiring of the core

M1 and M2 share one row of twelve segments in mirrored order, so their centroids coincide (both at 46.080 um). M2's sources drop on Metal3 columns straight to a 10.6 um Metal4 vss strap along the bottom edge, and M1's sources to a 6 um rfin strap on Metal5 and TopMetal1 just above it. outp runs on TopMetal1 over the drains, vdd is a Metal5 strap along the top edge, and the vb_cg and vb_casc gate buses are fed from both ends. The layout script holds the design current of every strap and via row of the CS and CG paths and the supplies, asserts each against the kit's DC current densities (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, 0.4 mA a via cut, 1.4 mA a TopVia1 cut), and prints the table. The sign-off does not check current density, so this is the project's own check. The supply straps are rated for 9 mA.

The sign-off extracts capacitance only. `make rc` reruns the ac and noise benches at the four sign-off corners and the four crossings of benches/crossings.toml with dfb_core extracted with wire resistance as well. In its run at commit 568d5fb the wiring cost at most 0.07 dB of NF (ss_hot) and 0.08 dB of gain (ss_cold and ss_cold_high), against a budget of 0.2 dB and 0.5 dB, and every binding row is met with wire resistance at the eight corners. The plan's floors over the whole range are a bandwidth of 1.26 GHz with wire resistance, missed at ss_cold (1.244 GHz) and ss_cold_high (1.254 GHz), and a boost of 1.5 dB, missed at ss_hot_bcs (1.326 dB); signoff/pending gives the reasons. The datasheet's section Wiring resistance gives every figure of that run beside the capacitance-only one, with the bandwidth and gain flatness from the source EMF.

| Row, extracted with wire resistance | tt | ss_cold | ss_hot | ff_cold | ss_cold_high | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|---|
| Gain at 900 MHz, dB | 18.47 | 19.79 | 18.19 | 18.61 | 19.90 | 17.03 | 17.22 | 19.51 |
| Noise figure at 900 MHz, dB | 3.42 | 2.69 | 3.70 | 3.21 | 2.78 | 4.28 | 4.02 | 2.96 |
| Worst S11, 0.4 to 0.9 GHz, dB | -9.75 | -9.27 | -9.08 | -10.49 | -9.76 | -9.99 | -9.99 | -9.69 |
| Upper -3 dB frequency, GHz | 1.53 | 1.24 | 1.36 | 1.73 | 1.25 | 1.81 | 1.74 | 1.34 |
| Upper -3 dB frequency from the source EMF, GHz | 1.09 | 0.88 | 0.96 | 1.24 | 0.92 | 1.27 | 1.23 | 0.97 |
| Gain flatness from the source EMF, 0.4 to 0.9 GHz, dB | 1.78 | 2.39 | 2.13 | 1.44 | 2.25 | 1.40 | 1.47 | 2.08 |
| Gain boost of the double feedback, dB | 1.74 | 1.91 | 1.57 | 1.92 | 1.94 | 1.61 | 1.33 | 2.13 |

![drawn core and trim DAC](doc/layout_core.png)

More plots come from the whole run and are drawn by `make datasheet`: doc/ac_corners.png, the gain and S11 against frequency at the four corners, doc/nf_corners.png, the noise figure from 0.3 to 1.5 GHz at the four corners, doc/startup_tt.png, the outputs, comparator clock, cmp, cal_done and trim code of the start-up record at tt, and doc/trim_curve_tt.png, the offset against trim code of the extracted core and of the model at tt.

The closed-form check of the source paper's equations is `make size`. At tt on commit b3098a3 it printed a differential gain of 21.9 dB from equation (5), 21.2 dB once the simulated coupling dividers at the three driven gates are applied, against 20.3 dB simulated at 100 MHz on the schematic; and an input impedance of 69.4 ohm (equation (6) in parallel with the sink) against 68.1 ohm simulated.

## Ports of lna_top

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, ground |
| rfin | input | single-ended RF input from a 50 ohm source through an off-chip DC block; DC is set inside (0.30 V at tt) |
| outp | output | CG drain, in phase with rfin, for a 200 fF load |
| outn | output | CS drain, inverted, for a 200 fF load |
| iref | input | 50 uA reference current, sourced from vdd into the pin |
| clk | input | 20 MHz calibration clock |
| rst_n | input | low holds code 10000 and the double feedback off; calibration starts at its release, which must come no earlier than vdd reaching 1.08 V |
| cal_done | output | high once the code is final, 46 clock cycles after the release |
| trim[4:0] | output | the calibrated code |

Outside signoff, `$ROOT` in the d_cosim path of cal_logic must be replaced with the project's root, because ngspice does not expand it.

The differential gain is (v(outp) - v(outn)) / v(rfin), with v(rfin) the input pin voltage. The benches also print the gain from the source EMF, which is 6 dB lower at match.

## Calibration

After rst_n is released, a two-flop synchroniser and 24 wait cycles pass before the first decision. The double feedback stays held (load gates tied to vb3 and vb4) for the first 8 of those cycles, so the supply ramp cannot start the relaxation oscillation that the cross-coupled loads allow, and the bias settles before the loads are coupled. Each bit then takes four cycles: set, two settle cycles, and a strobe cycle whose high phase clocks the comparator (clk AND strobe, with strobe moving on falling edges only). The decision is read at the next rising edge, and the bit is kept when cmp says outp is above outn. The DAC units enter the CS replica as the complement of the code, so a kept bit lowers I2 and raises outn. The half unit sits in the replica during the search and is dumped at cal_done, which centres the residual of this truncating search.

The logic bench (benches/logic.py) compiles and runs two Icarus testbenches against rtl/sar_search.sv. The self-checking testbench (tests/cases/sar_tb.sv) drives cmp from a balance-sign model in which outp - outn falls by one step for every step of the code and rises by half a step while the half unit is in the replica. It releases reset at different clock phases, reads the sign one edge late or latched by the comparator clock, and checks the edge timing, the trial codes, the final code and the residual after the half unit leaves. Offsets lie on every code and 0.1, 0.5 and 0.9 of a step above it, and beyond both ends of the reach, where the code must stop at 00000 or 11111. The reset test (tests/cases/sar_reset_tb.sv) holds cmp unknown in reset and until the first strobe, asserts rst_n at six clock phases at eight points of the sequence and also from time 0, and samples the outputs after every clock edge. `make logic-test` runs the same bench.

## Flow of the search

sar_search is taken through the stock OpenROAD flow for ihp-sg13g2 (OpenROAD-flow-scripts under FLOW_HOME) by benches/flow.py, which is the flow bench of signoff/lna.toml and also runs as `make flow`. The configuration in flow/ places the search in a 70 by 64 um core and times it at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, with 5 % early and late derates on cells and nets. The clock is 50 ns. Port delays count from the mean clock arrival at the registers, so timing repair is rerun after the clock tree, once they have moved.

| Port | Constraint | Stands for |
|---|---|---|
| clk, rst_n, cmp | driven by sg13g2_buf_1 | the boundary buffers of cal_logic |
| cmp | input delay 0 to 25 ns | the comparator, clocked by clk AND strobe, decides within the high half of the strobe cycle |
| rst_n | at most 10 ns to the clear pins, no hold check | asynchronous, taken by the two-flop synchroniser |
| every output | 10 fF, output delay 0 to 2 ns | an sg13g2_buf_1, or an sg13g2_buf_2 with an sg13g2_inv_1, and the sg13g2_and2_1 that gates the comparator clock |

The bench prints the worst setup slack and the worst hold slack at both corners, each over every path group (recovery, removal and the rst_n bound included), from report_checks on the final database after extraction. The final report step of the flow writes the four reports through POST_FINAL_REPORT_TCL. Setup at the slow corner and hold at the fast corner are printed as setup_slack_ns and hold_slack_ns, and the other two as setup_slack_fast_ns and hold_slack_slow_ns. The violation count adds the detailed router's remaining violations to the errors of the platform's full KLayout deck (sg13g2_maximal) on the final GDS. The deck's density rules are switched off, because they hold over a finished chip after its fill, and a block of 110 um can't meet them alone (with them on, the minimal deck of the platform reported 15 errors, one for each of its density rules). The flow runs on two threads and the deck on one. In the whole sign-off run of commit 350788a the flow bench gave:

| Check | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| setup slack (ns) | 9.626 | 9.850 |
| hold slack (ns) | 0.359 | 0.117 |

It counted 0 violations and took 114 s of wall time and 111 s of CPU time. Each of the four slacks is a row of at least 0 ns (setup_slack, hold_slack, setup_slack_fast, hold_slack_slow).

## Model

model/lna.va is a Verilog-A model of dfb_core and its trim, compiled by OpenVAF and loaded into ngspice through OSDI. It is the small-signal network of the core around its operating point at code 10000, on the nodes rfin, vb_cg, g2, d2, vb_casc, outp, outn, g3 and g4, with every branch written as its current at the operating point plus the change that its conductances and transconductances give. Its distortion comes from quadratic and cubic terms of each device's current in its gate and drain voltages: M1 (gate and drain), M2 (gate only, its drain is held by the cascode), M2c, M3 and M4 (gate and drain), the cross terms included. Each drive enters the terms through x/(1+(x/L)^8)^(1/8) with L = 0.3 V, a soft limit that leaves the drive within 1 % up to 0.18 V and bounds the terms beyond, so that the polynomials cannot give the nodes a second DC solution. The noise sources sit where the devices are: the white and flicker drain noise of M1, M2, M3 and M4, the white drain noise of M2c, and the thermal noise of each rppd at the simulation temperature. The channel noise of M1 therefore appears in phase at both outputs and cancels differentially, as in the circuit. The code moves vb_cs by one step for each kept bit and for the half unit, so the offset settles through Rg2 and Cin as it does in the circuit.

| Pin | Meaning |
|---|---|
| vdd, vss | supply, ground |
| rfin, outp, outn | as in lna_top |
| trim4 to trim0 | code bits as continuous inputs, each worth V/vdd |
| centre | high dumps the half unit, as cal_done does in lna_top |

The model bench (`signoff sim signoff/lna.toml model`, command benches/model.py) takes every parameter from runs at the corner being signed off, on the extracted core and DAC.

| Parameters | Source |
|---|---|
| gm, gmb, gds, drain noise, intrinsic, overlap and junction capacitances | operating point of lna_analog at code 10000, summed over the fingers found by net |
| quadratic and cubic terms | two-dimensional dc sweeps of lone copies of M1, M2c, M3 and M4 at their operating point, gate 0.1 V and drain 0.15 V either way, fitted by a polynomial of fifth total degree over the grid, whose terms up to third order the model takes; a gate sweep of M2 alone |
| rppd conductances and their parasitic capacitance, cap_cmim values, the mixer load | 100 MHz admittance of lone copies at their operating point |
| output admittance of vb_cg and vb_casc | a lone bias_gen with its DAC at code 10000 |
| wire capacitances | the extracted netlist |
| trim steps | dc sweeps of lna_analog over all 32 codes with the half unit out and in, fitted by least squares |

The model is then run in the same ports and loads as the ac and noise benches, in the two-tone transient of the twotone bench (895 and 905 MHz at -36 and -30 dBm a tone, IIP3 from each level by measure.linearity.two_level_iip3), in a sweep of every code, and in a start-up rerun. In the rerun the search runs in Icarus through d_cosim. The sign of outp - outn is latched by an XSPICE flip-flop on the rising edge of clk AND strobe and read by the search at the next rising clock edge, and the trim outputs drive the code inputs through dac bridges with 100 ps edges.

The figures below come from the model bench in the whole sign-off run of commit ccff160, one run a corner, with dfb_core and trim_dac extracted. The model's offsets are those of its start-up rerun, before calibration as a magnitude and after it signed as V(outp) - V(outn).

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Gain at 900 MHz, model / extracted core, dB | 18.53 / 18.51 | 19.89 / 19.87 | 18.27 / 18.25 | 18.64 / 18.63 |
| Noise figure at 900 MHz, model / extracted core, dB | 3.33 / 3.36 | 2.61 / 2.63 | 3.61 / 3.63 | 3.13 / 3.16 |
| Worst S11, 0.4 to 0.9 GHz, model / extracted core, dB | -9.60 / -9.79 | -9.06 / -9.27 | -8.94 / -9.10 | -10.31 / -10.53 |
| Upper -3 dB frequency, model / extracted core, GHz | 1.575 / 1.582 | 1.281 / 1.284 | 1.398 / 1.405 | 1.792 / 1.799 |
| IIP3 at 900 MHz, model, -36 / -30 dBm a tone, dBm | -4.33 / -4.26 | -6.49 / -6.38 | -3.85 / -3.80 | -4.18 / -4.13 |
| Slope of the model's third-order products, dB/dB | 2.97 | 2.95 | 2.98 | 2.97 |
| LSB of the trim, model, mV | 2.49 | 2.67 | 2.70 | 2.28 |
| Largest trim step error, model / extracted core, LSB | 0.028 / 0.018 | 0.025 / 0.015 | 0.025 / 0.013 | 0.030 / 0.022 |
| Calibration cycles, model | 46 | 46 | 46 | 46 |
| Final code, model / search on the extracted core's trim curve / extracted core (startup bench) | 16 / 16 / 16 | 14 / 14 / 14 | 16 / 16 / 16 | 16 / 16 / 16 |
| Offset after calibration, model, LSB | 0.007 | 0.46 | 0.27 | 0.09 |
| Offset before / after calibration, model, mV | 1.28 / -0.02 | 2.74 / 1.23 | 0.69 / -0.72 | 1.38 / 0.20 |

The model leaves out the noise of bias_gen and the comparator (about 3 % of F - 1 at tt), the load of the comparator's input filters, the hold switches, the drain terms of M2, and the nonlinearity of the capacitances and of the rppd.

The twotone bench (`signoff sim signoff/lna.toml twotone --corner tt`, command benches/twotone.py) drives lna_analog at code 10000 with 895 and 905 MHz from 50 ohm at -36 and -30 dBm a tone on the extracted core, and reads the tones and the third-order products over 200 ns after 100 ns of settling. In the run of commit ccff160 it gave IIP3 of -4.97 dBm at -36 dBm and -4.68 dBm at -30 dBm, with a slope of 2.89 dB/dB and a tone gain of 18.49 dB. The project's row asks for at least -4 dBm at tt and stands in signoff/pending with that figure. The same bench runs the model, with its parameters measured at tt in the same run, at the same two levels: -4.33 and -4.26 dBm, 0.65 dB above the transistors at the lower level (row model_iip3_agreement, at most 2 dB). The transistor run takes about four minutes of CPU, so it is a row at tt only, where the specification places its IIP3 row. The levels sit where the third-order products rule: at -30 and -24 dBm the slope fell to 2.65, because fifth-order products came within 24 dB of them (doc/design_notes.md, Model).

The rows on the start-up rerun compare the model's final code with the code that the search reaches on the trim curve that the bench measures on the extracted core at the same corner (measure.trim.search), because the startup bench runs in a process of its own and its code is not at hand to the model bench. The startup bench's code is printed beside both as a stretch row; the three agree at all four corners of the run above. With the model's balance output reversed in a copy, outside CI, the rerun ended on code 0 against 17 at tt, 16.9 LSB from balance, and both rows failed (circuits of commit 350788a).

## Use

| Command | What it does |
|---|---|
| `make sim` | draws the core, then the typical-corner transient of the whole circuit: power-up, calibration, then a -40 dBm 900 MHz tone through 50 ohm; prints gain, power, calibration cycles and offsets, and writes build/sim/sim.png |
| `make size ALPHA=1.5` | closed-form gain and input impedance from ngspice operating points, beside the simulated values |
| `make layout` | draws dfb_core and trim_dac with the kit's PCells into build/layout/ (tools/layout.py in KLayout) |
| `make flow` | the search through the stock OpenROAD flow and the kit's DRC deck, as the flow bench runs it, into build/flow/; prints the slacks and the violation count |
| `make rc` | the ac and noise benches at the four sign-off corners and the four crossings with dfb_core extracted with wire resistance, beside the capacitance-only extraction, outside CI; writes build/rc/rc_table.md and fails when the wiring costs more than 0.2 dB of NF or 0.5 dB of gain, a binding row misses, the bandwidth falls under 1.26 GHz with wire resistance or the boost under 1.5 dB |
| `make crossings` | the op, ac, noise, loop, bias_loop and comparator benches once at the four corners between the sign-off corners (benches/crossings.toml), and the transistor two-tone at ss_cold_high and ss_hot_bcs, outside CI; the figures are in doc/design_notes.md and the misses in signoff/pending |
| `make test` | the measurement tests, the logic checks, the drawn core and the whole sign-off run of the three configurations |
| `make model` | compiles model/lna.va with OpenVAF into build/model/, then runs the model bench at tt, which prints the model's figures beside the extracted core's and those of the start-up rerun on the model |
| `make datasheet` | doc/datasheet.md and its plots from the whole sign-off run in build/signoff (tools/datasheet.py), after making that run when there is none |

On a fresh machine these two commands do all the set-up:

```
make sim
make test
```

CI (.ci/run) installs make, patch and python3-venv from Debian, then runs `make deps`, which puts the Python packages from PyPI into a virtual environment under build/venv, and `make test`. On a clean clone with an empty HOME, at commit ccff160, it took 20 min 19 s on 8 cores and 125 minutes of CPU time (7442 s user, 69 s system), of which the spec check of signoff/lna.toml took 960 s and its three planted faults 104 s. The run of commit 350788a took 13 min 43 s and 84 minutes of CPU time; the runs between them were not timed bench by bench, so which benches grew was not measured. The start-up record on the extracted core is run 24 times (four corners and 20 mismatch samples), the comparator bench 30 times, and the sim record is the longest single run. On 2 cores the CPU time alone would take about 63 minutes.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off (`signoff run signoff/lna.toml`, `signoff/dfb_core.toml`, `signoff/trim_dac.toml`), with its DRC, LVS and extraction of the drawn leaves; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list |
| ngspice 45 with OSDI, and its d_cosim and ivlng | all circuit simulation |
| KLayout with the kit's PCells | the drawn core and its plot |
| Icarus Verilog | the search inside ngspice, its self-checking testbench and its reset test |
| OpenVAF | compiles the Verilog-A model for ngspice |
| Yosys with read_slang | synthesis check of the search |
| OpenROAD-flow-scripts under FLOW_HOME, with OpenROAD and KLayout | the flow of the search and the DRC of its layout |
| IHP SG13G2 PDK under PDK_ROOT | models, PCells, kit cells |
| Python 3 with numpy, matplotlib and pytest, in a virtual environment under build/venv that `make deps` creates | measurement code, bench scripts, plots |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | the SPICE subcircuits |
| rtl/ | the search and its make rules (logic.mk) |
| flow/ | the flow configuration of the search: config.mk, constraint.sdc and the Tcl that the flow sources |
| benches/ | ngspice decks and command benches of the sign-off, their post script, the crossing corners |
| measure/ | measurement code used by the benches, including the netlist surgery that finds core devices by net |
| model/ | the Verilog-A model of the core and its trim |
| tests/ | tests of the measurement code; tests/cases holds the logic benches, small ngspice tables and a core in the shape of an extracted netlist; tests/faults holds the planted faults |
| signoff/ | the three sign-off configurations, the locked limits and the pending list |
| doc/ | design notes, the review table and the plots |
| tools/ | the layout script and its plot, the DAC netlist generator, the ac plot and the closed-form sizing check |
