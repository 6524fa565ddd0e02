# sensorpatch_lna

sensorpatch_lna is a self-calibrating, inductorless balun low-noise amplifier for the 400 to 900 MHz telemetry receiver of a wearable sensor patch, on IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim), from one 1.08 to 1.32 V supply. A common-gate (CG) stage and a common-source (CS) stage share the single-ended 50 ohm input. Their PMOS loads sit in triode, and each load's gate is driven from the other stage's output through a cap_cmim coupling capacitor, biased through rppd. This double feedback raises the gain, while the channel noise of the CG device still appears in phase at both outputs and cancels differentially. Cancellation rests on balance, so at power-up a 5-bit successive-approximation search sets a PMOS current DAC until a StrongARM comparator sees the two output DC levels equal.

The circuit is transistor level throughout: four analog blocks as hand-written SPICE subcircuits, the search in synthesisable SystemVerilog run by Icarus inside ngspice through d_cosim, and kit logic cells (sg13g2) at every boundary between them.

## Block diagram

```
                      vdd
        +--------------+---------------------------+
        |  M3 (CG load)            M4 (CS load)    |
        |   gate <--Cc3-- outn      gate <--Cc4-- outp
      outp (CG drain)            outn (CS drain) <---- trim_dac: 31 PMOS units and a half unit,
        |                          |                   each bit steered to outn (1) or outp (0)
        M1 CG (gate vb_cg)         M2 CS (gate via Cin, vb_cs)          ^ trim[4:0]
        |                          |                                    |
 rfin --+--------------------------+                     cal_logic: sar_search (Icarus, d_cosim)
        |                                                   ^ cmp       | dfb_hold, strobe
        R5 (rppd sink)          balance_comparator: rppd/cmim filters, StrongARM, SR latch
        |                          on outp and outn, clocked by clk AND strobe
       vss         bias_gen: iref -> vb_cg, vb_cs, vb_load (triode replica), vb_dac
```

| Block | File | Contents |
|---|---|---|
| dfb_core | circuits/dfb_core.spice | M1 to M4, the rppd CG sink, Cin, Cc3 and Cc4 with their rppd bias, the feedback hold switches, vb_cg decoupling |
| bias_gen | circuits/bias_gen.spice | NMOS and PMOS mirrors from iref, replicas of M1 (over 16 times R5) and M2, the triode replica of the loads, the DAC gate |
| trim_dac | circuits/trim_dac.spice | 31 unit sources, each with its steering pair, a half unit into outn and two dummies (typed out by tools/gen_trim_dac.py) |
| balance_comparator | circuits/balance_comparator.spice | rppd and cmim low-pass on each input, StrongARM latch, SR latch, output driver |
| lna_top | circuits/lna_top.spice | lna_analog (the four blocks), cal_logic (bridges, d_cosim and kit buffers) and the kit and2 that gates the comparator clock |
| sar_search | rtl/sar_search.sv | the search; rtl/sar_cosim.sv packs its ports into the two d_cosim vectors |

## Results

Schematic figures from the whole `signoff run signoff/lna.toml` of this revision (kind models, four corners, 20 mismatch samples of the start-up record and 30 of the comparator). No block is drawn yet, so no figure is extracted. Rows not met are listed in signoff/pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| Gain at 900 MHz (ac) | at least 16 dB | 17.40 | 22.25 | 21.99 | 16.59 | met |
| Noise figure at 900 MHz (noise) | at most 4.5 dB | 6.58 | 5.57 | 6.64 | 6.40 | not met, pending |
| Worst S11, 0.4 to 0.9 GHz (ac) | at most -8 dB | -9.37 | -7.34 | -6.52 | -8.60 | not met at ss, pending |
| Upper -3 dB frequency (ac) | at least 1.2 GHz | 1.74 | 0.70 | 0.62 | 2.30 | not met at ss, pending |
| Loop gain of the cross-coupled loads (loop) | at most 1 | 0.13 | 0.53 | 0.63 | 0.10 | met |
| Least input conductance (loop) | at least 0 mS | 30.6 | 14.5 | 6.9 | 37.5 | met |
| Bias settling after the ramp (startup) | at most 1000 ns | 459 | 475 | 473 | 462 | met |
| Calibration cycles from reset release (startup) | at most 48 | 46 | 46 | 46 | 46 | met |
| Offset after calibration (startup) | at most 12 mV | 0.25 | 0.35 | 1.63 | 0.36 | met |
| Offset after calibration, 20 mismatch samples at tt | at most 12 mV | 4.67 worst | | | | met |
| Offset before calibration, code 10000 (startup, stretch) | none | 4.43 | 6.40 | 4.23 | 9.93 | printed |
| Tone gain after calibration (startup) | at least 16 dB | 17.44 | 22.15 | 21.98 | 16.70 | met |
| Tone gain, full record (sim) | at least 16 dB | 17.44 | | | | met |
| Supply power, reference included (sim) | at most 12 mW | 8.81 | | | | met |
| Comparator offset sigma, 30 samples at tt | at most 3 mV | 1.50 | | | | met |
| Model gain agreement, IIP3 (model) | 1 dB, -14 dBm | | | | | not built, pending |
| Logic bench, reset test, flow slack and violations | 0 | | | | | not built, pending |

Two plots come from the same run: doc/ac_corners.png, the gain and S11 against frequency at the four corners (drawn by tools/plot_ac.py from the ac runs), and doc/startup_tt.png, the outputs, comparator clock, cmp, cal_done and trim code of the start-up record at tt (drawn by the startup bench's post script).

The closed-form check of the source paper's equations is `make size`. At tt it printed a differential gain of 21.1 dB from equation (5), 19.2 dB once the simulated coupling dividers at the three driven gates are applied, against 18.5 dB simulated at 100 MHz; and an input impedance of 33.2 ohm (equation (6) in parallel with the 146 ohm sink) against 32.7 ohm simulated.

## Ports of lna_top

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, ground |
| rfin | input | single-ended RF input from a 50 ohm source through an off-chip DC block; DC is set inside (0.39 V at tt) |
| outp | output | CG drain, in phase with rfin, for a 200 fF load |
| outn | output | CS drain, inverted, for a 200 fF load |
| iref | input | 50 uA reference current, sourced from vdd into the pin |
| clk | input | 20 MHz calibration clock |
| rst_n | input | low holds code 10000 and the double feedback off; calibration starts at its release, which must come no earlier than vdd reaching 1.08 V |
| cal_done | output | high once the code is final, 46 clock cycles after the release |
| trim[4:0] | output | the calibrated code |

The differential gain is (v(outp) - v(outn)) / v(rfin), with v(rfin) the input pin voltage. The benches also print the gain from the source EMF, which is 6 dB lower at match.

## Calibration

After rst_n is released, a two-flop synchroniser and 24 wait cycles pass before the first decision. The double feedback stays held (load gates tied to vb_load) for the first 8 of those cycles, so the supply ramp cannot start the relaxation oscillation that the cross-coupled loads allow, and the bias settles before the loads are coupled. Each bit then takes four cycles: set, two settle cycles, and a strobe cycle whose high phase clocks the comparator (clk AND strobe, with strobe moving on falling edges only). The decision is read at the next rising edge, and the bit is kept when cmp says outp is above outn, because more DAC current into outn raises outn. The half unit into outn centres the residual of this truncating search.

## Use

| Command | What it does |
|---|---|
| `make sim` | the typical-corner transient of the whole circuit: power-up, calibration, then a -40 dBm 900 MHz tone through 50 ohm; prints gain, power, calibration cycles and offsets, and writes build/sim/sim.png |
| `make size ALPHA=1.5` | closed-form gain and input impedance from ngspice operating points, beside the simulated values |
| `make test` | the measurement tests, the logic checks and the whole sign-off run |
| `make layout`, `make model`, `make datasheet` | not built yet; they exit with an error and are listed in signoff/pending |

On a fresh machine these two commands do all the set-up:

```
make sim
make test
```

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off (`signoff run signoff/lna.toml`); only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list |
| ngspice 45 with OSDI, and its d_cosim and ivlng | all circuit simulation |
| Icarus Verilog | the search inside ngspice and its self-checking bench |
| Yosys with read_slang | synthesis check of the search |
| IHP SG13G2 PDK under PDK_ROOT | models, kit cells |
| Python 3.11 with numpy, matplotlib and pytest | measurement code, bench post scripts, plots |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | the SPICE subcircuits |
| rtl/ | the search and its make rules (logic.mk) |
| benches/ | ngspice decks of the sign-off benches, their post script, the loop bench |
| measure/ | measurement code used by the post scripts |
| tests/ | tests of the measurement code; tests/cases holds the logic benches and small ngspice tables; tests/faults holds the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the review table |
| tools/ | the DAC netlist generator and the closed-form sizing check |
