# Design notes

Each entry is a design failure met while building the first cut or the revised core, with its cause and the fix. Figures name the run that gave them. Unless a note says otherwise, the first-cut figures are schematic figures at the typical corner, from `signoff sim signoff/lna.toml BENCH --corner tt`, or from exploration decks that were run by hand and are not kept. The revised-core figures come from `signoff sim signoff/lna.toml BENCH --corner CORNER` with the drawn leaves extracted, or, where a note says so, from exploration decks of the core with ideal bias sources, which are not kept.

## Core and bias

### The 50 ohm port drew the CG bias current
The first AC deck tied the 50 ohm source straight to rfin, so 4 mA of the CG current flowed through the port to ground at DC and both loads left triode. The cause is that rfin sits at the CG source voltage (0.35 V). Every bench now feeds rfin through an off-chip DC block, first 1 nF and now 100 pF (see the settling note below). Its 4 ohm at 400 MHz barely moves S11.

### Loads sized with ideal biases left triode
The first sizes put M3 and M4 in saturation (gm/gds of 1.5 to 3) as soon as their gates were driven from a fixed voltage. The gain peaked at 28 dB and S11 rose above -6 dB. A load's gm/gds in triode is close to Vsd/(Vov - Vsd), so it must be set by a replica that tracks Vov, not by width alone. The loads are now driven from a triode replica (one finger of M3 under a PMOS level shift), which holds gm/gds near 0.5.

### Triode load noise is three times its channel conductance
The first cut gave NF 7.09 dB (noise bench) against the specification's 4.5 dB. The noise bench's per-device shares showed M3 and M4 at 54 % of the output noise. A lone PMOS at the load's bias (Vsd 0.22 V, 2.2 mA) was simulated by hand with .noise: its drain noise was 4kT times 21.7 mS, with gds at 6.9 mS. PSP gives the short triode device about 3 gds of thermal noise, where the plan's budget assumed 1 to 1.5 gds. Because gain and noise both scale as Vsd over Vov, and k at most 0.5 fixes Vov at three times Vsd inside a 1.2 V supply, the load noise cannot fall much without a larger supply or current. The revised core (below) met the row by putting an rppd across each load, so the PMOS carries a small part of the load current.

### The CS replica ran 20 % hot
I(M2) came out at 3.73 mA against 3.1 mA. The cause is channel-length modulation: the replica diode sits at Vds = Vgs (0.5 V), the core device at 0.85 V. The replica feed was reduced, and L2 is 0.15 um with 90 fingers so that gds2 stays near a sixth of gds4. The replica error still moves with the corner, which is one source of the systematic offset that the trim removes.

### The load replica sink left saturation
With an L = 2 um mirror the sink under vb_load (0.13 V to 0.18 V) was in triode, so the replica carried less than its share and gm/gds of the loads rose to 0.84. The NMOS mirrors now run near weak inversion (35 um per 50 uA at L = 1 um), so the sink needs under 0.1 V. At ss_cold (1.08 V) vb_load still reaches 0.06 V and k rises to about 0.8, which is the root of the slow-corner failures below.

### Bias replicas set the offset before trim
In the first whole run the 20 mismatch samples of the startup bench gave offsets before trim from -41 to +20 mV, and sample 6 ended at code 0 with 13.5 mV left, over the 12 mV limit. The single-finger M2 replica sets vb_cs, and its threshold mismatch (about 4 mV) reaches outn through gm2 without degeneration. The M2 replica now has eight fingers and the M1 replica two, and the trim unit went from 10.7 uA to 13.4 uA. The next run gave at most 5.0 mV after trim over the same 20 samples.

### The CS gate saw half of rfin
`make size` gave 21.6 dB from equation (5) against 18.8 dB simulated at 100 MHz. A probe of the size deck showed v(g2)/v(rfin) of 0.52: the 2 pF input coupling capacitor divided against the 1.9 pF of the 450 um CS device, Miller part included, so gm2 worked at half its value. Cin is now 4 pF, which gives 0.72, 0.9 dB more gain and 0.2 dB less NF at tt. The capacitance at rfin rises to about 1.3 pF, and S11 at ss_hot fell from -6.4 dB to -6.2 dB, a row that already fails there. make size now prints the closed form with the simulated gate dividers beside the plain one (19.3 dB against 18.6 dB simulated).

### Settling slowed by the larger input coupling
With Cin at 4 pF, the 20 kohm gate resistor of M2 gave a 118 ns time constant, and the startup bench's settle figure reached 1028 ns at ss_cold and 1073 ns at ss_hot against the 1000 ns row. The 1 nF DC block of the bench added an 85 ns constant at rfin. The gate resistor is now 10 kohm (high-pass corner 2.7 MHz) and the bench's DC block 100 pF, which gave 472 ns at ss_hot.

### Gain at ff_cold
With gm/gds of the loads at 0.48 the gain at ff_cold was 15.56 dB (ac bench), under the 16 dB row, and the planted coupling fault could not be caught there. The loads keep gm/gds near Vsd/Vov of the level shift, and at ff the stronger loads settle at a lower Vsd. The level-shift device went from 3.8 um to 4.8 um, which gives gm/gds 0.56 at tt and 0.52 at ff_cold and a gain of 17.7 dB and 17.3 dB. Once the 4 pF input coupling (above) had raised the gain, the level-shift device went back to 4.0 um, so gm/gds is 0.47 to 0.49 at tt and 0.41 to 0.44 at ff_cold, within the plan's limit of 0.5, with 16.6 dB at ff_cold in the last whole run.

### The feed of the CG gate was in triode
The op bench gave Vsd - Vsdsat of -11 mV for the long PMOS that feeds vb_cg. The PMOS mirror was at 50 uA in 20 um by 2 um. It now uses L = 1 um at twice the width, which gives +61 mV at tt.

### Power-up started a relaxation oscillation
The first op transient took 4 min 50 s, because both outputs swung rail to rail at about 25 MHz after the supply ramp and never stopped. The two triode loads, coupled through Cc3 and Cc4, form an astable multivibrator. The small-signal loop gain was only 0.11 (loop bench), but when one output rises by its own Vsd and that step reaches the other load's gate, that load cannot carry its current once gm/gds is above about 0.4. Its output then collapses and the swing regenerates. Hand analysis gives the condition Vov > 3.4 Vsd for a load to survive the step. A lower gm/gds (0.36) stopped it at tt but left 15 dB of gain, and moving vb_load's decoupling to vss only shortened it. In the startup bench the oscillation still ran through the supply ramp at tt and never stopped at ss_cold, where gm/gds reaches 1.2.

The fix holds the double feedback off until the bias has settled. Two NMOS switches in dfb_core tie the load gates to vb_load while dfb_hold is high. The search drives dfb_hold high in reset and releases it after 8 of its 24 wait cycles, so the loads are coupled only once the operating point is reached, which is a stable point at every corner (loop gain at most 0.64). The startup bench now shows no oscillation at any corner (doc/startup_tt.png), and the op bench holds the feedback the same way for 800 ns. The limit cycle itself still exists beside the operating point. In the revised core the rppd across each load keeps k at most 0.45, and the overload bench (rows overload_recovery and no_limit_cycle) shows recovery from strong bursts and supply steps at every corner.

### Capacitive attenuation of the coupling cut the bandwidth
A 1 pF capacitor from each load gate to vdd halves the coupled step and would allow a larger gm/gds. The series pair of Cc and that capacitor put 0.5 pF on each output, and the bandwidth fell to 1.0 GHz. It was removed.

### Loads at L = 0.3 um
Longer loads cut their flicker share at 900 MHz and gave NF 6.1 to 6.6 dB, but the larger gate capacitance seen through the coupling capacitors took the bandwidth down to 0.93 to 1.5 GHz. The loads stay at 0.13 um.

## Revised core

The revised core follows the plan's second budget: an rppd across each triode load, the CG at 1.1 mA, a cascoded CS stage at 6 mA, the trim DAC moved into the CS replica of the bias block, and load-gate biases from replica loops. The notes below are the failures met on the way, in the order they were met.

### The feasibility point left the outputs 60 mV apart
Point Bst of the feasibility runs was tuned for branch currents with ideal gate sources. Its outp load (Rp3 of 331 ohm carrying 0.94 mA) dropped 0.31 V, its outn load 0.25 V, so the outputs sat about 60 mV apart before any mismatch, twice the trim reach. Both loads are now held by the bias block to the same drop (its reference is described under Crossings), so the outputs sit together at every corner and the offset before trim is left to mismatch.

### M3 could not carry its share at the slow corners
With Rp3 at 1.5u/2u (about 390 ohm) the CG load PMOS must carry about 0.33 mA at every corner. At 3u/0.2u its gate had to go below 0 V at ss_cold and ss_hot in the ideal-bias exploration deck. It was 8u/0.2u, and the bias loop put its gate at 0.23 to 0.40 V over the corners (op bench). It is 7u/0.2u since the crossings below.

### Drawn wiring cut the bandwidth
The first drawn core (M1 at 360 um) had 116 fF of wiring on outp and 139 fF on rfin against 15 fF and 30 fF estimated, about 53 fF of it between outp and rfin inside the 72 fingers of M1. In the exploration deck with those loads the bandwidth fell to 1.12 GHz at ss_cold and the phase error reached 11 degrees. M1 went to 180 um (36 fingers), M4 from 30 um to 25 um (less boost, so less droop from 100 MHz to 900 MHz), the sink to 280 ohm so that vb_cg stays near 0.94 V with the narrower M1, and Cn stayed at 0.4 pF. The extracted outp wiring is now 79 fF and the bandwidth 1.27 GHz at ss_cold (ac bench, extracted core).

### A shorter CG and CS row shorted rfin to the load-gate biases
With M1 at 36 fingers the layout script centred the cascode over a shorter row, which pulled the load group and its vb3 and vb4 lines onto the Metal3 rfin riser (LVS: ports rfin and vb3 shorted). The cascode now sits no further left than the load group allows.

### The port resistor was not at 290 K
The noise bench set the 50 ohm port resistor with temp=16.85. ngspice 45 treated it as 317 K, which overstated the noise figure by about 0.2 dB (3.09 against 2.89 dB at tt in the interim run). The port resistor is now noiseless and its 4kT0Rs is added in the post script.

### The boost surgery refused the planted coupling fault
The ac bench found the coupling capacitor of each load gate by looking for the opposite output. With Cc4 moved onto its own output (the planted fault) it found none and stopped, so the row would have failed as not measured, which catches nothing. The bench now cuts whichever output the MIM capacitor of a load gate sits on. The layout script takes the net of each top plate from the schematic, so under the fault patch the drawn core still matches its schematic and the extracted netlist carries the slip.

### The input capacitor is larger than one MIM may be
Cin (81.6 um square, 6659 um2) exceeds the kit's largest MIM (rule MIM.g, 5625 um2). The layout script draws it as two parallel halves, which LVS merges back to the schematic's area.

### Trim reach at the corners
With 1.8 uA units the reach from mid code to 00000 or 11111 was 29 mV at ss_cold and ff_cold against the plan's 30 mV (op bench, schematic). The unit is 2.1 uA now and the CS feed 265 uA, so I2 stays at 6 mA at mid code. The M4 replica is fed 1.9 % above I2/80, which puts code 10000 near zero offset, and the reach is 32 mV or more on either side at every corner (op bench, extracted core).

### Recovery from a supply dip
After a 5 % supply dip the outputs took 221 to 261 ns to settle within 2 mV at the slow corners (overload bench). A probe of the bias nodes showed vb_cg and vb_casc recovering with a 70 to 100 ns tail. Holding either in the probe deck removed the tail, and the source was the gate line of the weak-inversion PMOS reference that feeds both: at 5 uA its diode could not recharge the gates of the feeds quickly, and a 0.3 mV error there moved vb_cg by over 3 mV. The reference now runs at 20 uA, and the load-loop compensation went from 0.45 to 0.3 pF. Recovery is now 130 to 192 ns at every corner (overload bench, extracted core). A smaller compensation capacitor (0.2 pF) alone made ss_cold worse (242 ns) through ringing.

### Bias legs without a cascode
Every NMOS mirror output in bias_gen is cascoded, as is the PMOS feed of the CS replica. Two PMOS feeds sit too close to vdd for a cascode: the feed of the M1 replica (vb_cg near 0.87 V at ss_cold) and the feed of the cascode gate (vb_casc near 0.95 V). At ss_cold, 1.08 V, their Vsd - Vsdsat is 59 mV and 35 mV (op bench, extracted core), and the project rows op_feed_margin and op_bias_mpcc_margin hold them at 30 mV or more at every corner, as the op_bias rows hold every other bias device. The pull-down NMOS of each load-gate amplifier is a gate-biased load that sits in triode by design, at 0.17 V (vb4) and 0.24 V (vb3) at ss_cold.

### Load gates under their floor at ss_cold
With the load drop at 0.30 V the loads carried so much current at ss_cold that the vb4 amplifier's output sat at 0.08 V (op bench, extracted core), under the plan's 0.1 V floor, and the vb4 loop's DC gain fell to 29.5 dB. One of 8 mismatch samples of the op bench there put vb4 at 0.045 V. The output stage is a PMOS over a triode pull-down, so its gain falls with the output level. The load drop went to 0.33 V at typical, with wider cascodes and input pairs in bias_gen for the saturation margins, vb_casc 6 mV lower and the M4 replica feed retuned for the offset at mid code. The project rows op_load_gate_vb3 and op_load_gate_vb4, and their _mismatch rows at ss_cold, hold both gates at 0.1 V or more. With the drop reference of the present revision (Crossings, below) the op bench gives vb3 and vb4 of 0.236 V and 0.166 V at ss_cold, and 0.194 V and 0.131 V at the least over 8 mismatch samples there. The vb4 loop's DC gain at ss_cold is 39.5 dB (bias_loop bench).

### Crossings
The block benches ran at four corners between the sign-off corners (benches/crossings.toml, extracted core, no mismatch). The first runs, with M3 at 8 um, missed rows at three of them. The changes tried on them are below, and the table at the end gives the runs of the present revision.

The load drop follows the rppd corner, so each rppd carries the same current, and the triode loads' gm follows the drop while their rppd conductance falls. The boost therefore moves with nearly the square of the sheet resistance: 1.2 dB apart between the low and the high rppd corner at equal MOS corners. The cold fast corner with high rppd gives the most gain and boost, which cost bandwidth (1.185 GHz with M3 at 8 um), and the hot corners with low rppd give the least, with every output drop, the load gates and the cascode gate lower. Four changes were tried on these rows.

1. Load drop reference from 0.30 V to 0.29 V (xrref 58.1 to 56.2 um). ff_cold_wcs went to 1.218 GHz and k3 to 0.440, and every row there was met. But the load gates sit lower with a smaller drop, and the vb4 amplifier's output stage, a PMOS over a triode pull-down, has a gain near vb4/(n kT/q) whatever its size. The vb4 loop gain at ss_hot fell from 24.9 to 20.75 dB, and the whole sign-off run (clean clone) then missed overload_recovery at ss_hot with 231.9 ns against 200 ns, on the 0 dBm bursts. A load-amplifier compensation of 0.25 pF instead of 0.3 pF brought that to 221 ns. Not kept.
2. Load drop reference at 0.31 V, the other way, for ss_hot_bcs. The boost there rose only to 1.31 dB, while ff_cold_wcs fell to 1.162 GHz. The boost moves about 0.065 dB for each percent of drop at ss_hot_bcs, so 1.5 dB there would need about 10 % more drop, which the bandwidth at the high-rppd corners does not allow. Not kept.
3. M3 from 8 um to 7 um (replica from 0.3 to 0.26 um), drop at 0.30 V. ff_cold_wcs reached 1.223 GHz with k3 at 0.405, ss_hot_bcs came to an imbalance of 0.9995 dB and a reach of 30.4 mV, and at the sign-off corners the boost is 1.53 dB at ss_hot (the least), recovery at ss_hot 186.5 ns, and NF at tt 3.42 dB. This change is kept. It moved the outp drain strap of the drawn load nearer the vdd bus, so the layout script now keeps the Metal3 pad 0.25 um above it (DRC M3.b).
4. Margins of M2 and the bias mirrors at the low-rppd hot corners. The cascode gate is a diode over 27 kohm of rppd, so M2's drain follows the rppd corner, and the feed of that diode keeps only 29 mV at ss_cold. Lengthening that rppd by 7.7 % raised M2's margin at ss_hot_bcs from 19 to 37 mV and at ff_hot_low from 15 to 33 mV, but left the feed 10 mV at ss_cold. A 350 um cascode (from 250 um, replica scaled) gave 52 mV at ss_hot_bcs and 48 mV at ff_hot_low on the schematic, at 1.49 against 1.51 GHz of bandwidth at ss_cold; the layout script shorted outp to vb_casc with the longer cascode row, so it was not drawn. A shorter rbn (4.13 to 3.0 um) brought mnc0 at ff_hot_low from -27 to -5 mV but left mn5 at -4.8 mV at ss_hot, a sign-off corner. None of these is kept.

The load drop reference was then rebuilt so that it no longer follows the sheet resistance alone (commit f8e8290; the section Margin over the whole range holds its present form). The drop is 5 uA over the rppd pair of the reference, which follows the rppd corner, plus 0.34 of the source-gate voltage of a PMOS diode (mpref, 5 um by 2 um at about 14 uA), taken through an rppd divider, which does not. The diode sits near its zero-temperature-coefficient point, so its share follows the PMOS threshold of the loads. The drop is largest at ss, where the load gates need it, and smallest at ff, where the boost costs bandwidth. At the sign-off corners every row of the op, ac, noise, loop and bias_loop benches is met (`signoff sim signoff/lna.toml op ac noise loop bias_loop --corner CORNER`, extracted core).

| Corner | vb3 | vb4 | Lowest bias margin | Gain | S11 | BW | Boost | NF |
|---|---|---|---|---|---|---|---|---|
| tt | 0.354 V | 0.389 V | 35.4 mV (mn0) | 18.72 dB | -9.60 dB | 1.497 GHz | 1.785 dB | 3.29 dB |
| ss_cold | 0.236 V | 0.166 V | 35.1 mV (mpcc) | 19.91 dB | -9.25 dB | 1.255 GHz | 1.912 dB | 2.59 dB |
| ss_hot | 0.224 V | 0.192 V | 32.6 mV (mn1) | 18.30 dB | -9.06 dB | 1.369 GHz | 1.583 dB | 3.59 dB |
| ff_cold | 0.504 V | 0.586 V | 34.3 mV (mpcs) | 19.02 dB | -10.19 dB | 1.646 GHz | 1.988 dB | 3.05 dB |

Eight mismatch samples at ss_cold (op bench) put vb4 at 0.131 V at least and vb3 at 0.194 V. Recovery at ss_hot is 152.4 ns (overload bench, one run). The bias block draws 593.8 uA at tt (bias_loop bench) against its 600 uA row. The new sink adds 20 uA and the reference branch gives up 5 uA. The crossing corners gave the following (op and ac benches through `signoff sim benches/crossings.toml`).

| Corner | Before | After |
|---|---|---|
| ff_cold_wcs | bandwidth 1.176 GHz, boost 2.29 dB | bandwidth 1.218 GHz, boost 2.35 dB, every op and ac row met |
| ss_hot_bcs | boost 1.335 dB, M2 margin 14 mV, vb3 0.162 V, vb4 0.167 V | boost 1.254 dB, M2 margin 12.5 mV, vb3 0.30 V, vb4 0.30 V, mn3 and mn4 margins 29.5 and 29.2 mV |
| ff_hot_low | M2 margin 9.6 mV, mnc0 margin -30 mV, boost 1.63 dB | M2 margin 9.2 mV, mnc0 margin -30 mV, boost 1.626 dB |

At ss_hot_bcs the drop rose by about 12 %, yet the boost fell. With the larger drop the rppd carries more of the load current, so M3 and M4 carry less and their gates rise from 0.16 V to 0.30 V. Their gm then falls faster than the load conductance. The boost there is near its peak over the drop with the old reference, so no drop reaches 1.5 dB at that corner, and the estimate of item 2 does not hold. The mn3 and mn4 margins at ss_hot_bcs fell by 1.5 mV, just under their 30 mV rows, because the drains of their cascodes (vref and r4) sit lower with the larger drop.

The first cut of the new reference used a 2 um by 2 um diode. It left dref at 0.19 V at ss_hot, where the L = 4 um sink under it needs 0.26 V, so the sink sat 64 mV into triode (op deck of the ss_hot run with the sink probed). The 5 um diode has a lower source-gate voltage and keeps the sink 65 mV above its saturation voltage there.

The cascode gate was not rebuilt. At ss_hot the M2 margin (58.5 mV against 50 mV) and the margin of the feed mpcc (36.4 mV against 30 mV) leave vb_casc a window of only 14.9 mV, and at ss_cold vb_casc can rise by 5 mV at most. A new bias must still raise vb_casc by 37 mV at ss_hot_bcs and by 40 mV at ff_hot_low, so it must remove at least 31 mV of the 53 mV that the rppd corner now moves it between wcs and bcs, while it drifts from ss_cold to ss_hot by no more than 41 mV beyond the present bias. A triode NMOS with its gate on vb_casc, in place of all or part of the rppd under the diode, drifted 50 to 70 mV more than the rppd (exploration deck of the diode stack with an ideal feed, not kept). A divider from an NMOS diode near its zero-temperature-coefficient point would fit those limits but needs about 20 uA more, which the 600 uA budget of the bias block does not leave. The remaining misses stand in signoff/pending.

`make crossings` on the circuits of commit 568d5fb (ac, noise, op, loop, bias_loop and comparator benches, extracted core, capacitance only) gave the figures below. The section Margin over the whole range holds the work that led to them.

| Corner | Gain | NF | S11 | BW | Boost | Balance | Misses |
|---|---|---|---|---|---|---|---|
| ss_cold_high (ss, 1.32 V, -20 C, wcs) | 19.98 dB | 2.71 dB | -9.76 dB | 1.30 GHz | 1.99 dB | -0.47 dB, -8.0 deg | none |
| ff_hot_low (ff, 1.08 V, 85 C, bcs) | 17.05 dB | 4.22 dB | -10.06 dB | 1.88 GHz | 1.63 dB | 0.36 dB, -4.9 deg | M2 margin 25 mV, mnc0 margin below zero, m2r and m2cr under 30 mV |
| ss_hot_bcs (ss, 1.08 V, 85 C, bcs) | 17.23 dB | 3.95 dB | -10.05 dB | 1.81 GHz | 1.34 dB | 0.56 dB, -6.1 deg | boost, M2 margin 38 mV, mn0 and mn1 under 30 mV |
| ff_cold_wcs (ff, 1.32 V, -20 C, wcs) | 19.58 dB | 2.90 dB | -9.70 dB | 1.39 GHz | 2.18 dB | -0.76 dB, -6.5 deg | bias current 606.6 uA against the 600 uA of the typical corner |

The stretch row noise_figure_typical belongs to the typical corner and is printed as missed at the two hot corners. In that run the row load_loop_started was not judged at ss_hot_bcs, because the loop error there (0.089 mV) looked to signoff like a figure without its prefix; the bias_loop bench now lists it as printed in mV. The transistor two-tone gave an IIP3 of -6.42 dBm at ss_cold_high and -3.98 dBm at ss_hot_bcs.

### Wire resistance of the first drawn core
The sign-off extracts capacitance only, so the first drawn core was also run with dfb_core extracted with wire resistance (a copy of signoff/lna.toml with parasitics = "rc" on dfb_core, ac and noise benches). NF came out at 4.50 dB at tt and 4.79 dB at ss_hot, the gain at tt fell from 18.1 to 16.1 dB and the boost to 1.44 dB. The vss pin was one label at the end of a 0.9 um bus, so each M2 source finger saw about 7 ohm of source degeneration, and the M1 sources saw about 9 ohm in series with rfin. The core is now drawn to a budget for each net. M2's sources rise straight down on Metal3 columns to a 10.6 um Metal4 vss strap along the bottom edge, M1's sources to a 6 um rfin strap on Metal5 and TopMetal1 just above it, outp runs on TopMetal1 over the drains, vdd is a Metal5 strap along the top edge with a second riser beside the CS load, and the vb_cg and vb_casc gate buses are fed from both ends of the row. `make rc` now gives NF 3.39 dB at tt and 3.65 dB at ss_hot against 3.32 dB and 3.57 dB with capacitance only, and a gain 0.07 to 0.11 dB lower at the four corners (figures of the run named in the datasheet's wiring section).

### The CS current ran at twice the kit's density
In the first drawn core the 6 mA of the CS path ran through a 1.5 um Metal4 trunk, 4 mA/um against the 2 mA/um of the kit's technology LEF, and through 12 Via3 cuts at each end, 4.8 mA against 6 mA. The sign-off does not check current density. The layout script now holds a table of the design current of every strap and via row on the CS and CG paths and the supplies, and asserts the width or cut count of each against the kit's DC densities (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, 0.4 mA a cut up to Via4 and 1.4 mA a TopVia1 cut) as it draws. The supply straps are rated for the 9 mA limit of the core current. `make layout` prints the table. The outn trunk is now 3.5 um of Metal4 (7 mA) with 28 cuts on each via level (11.2 mA).

### M1 and M2 centroids 7.7 um apart
The first drawn row placed M1 and M2 side by side in interleaved groups whose centroids lay 7.7 um apart, so a gradient across the row moved their currents in opposite directions. The row is now twelve segments in mirrored order (M1, M2, M1, ... M2, M1), and the layout script asserts that the centroids coincide. Both lie at 46.080 um (make layout).

### Mismatch samples of the op bench on three dies
The op bench drew its codes 10000, 00000 and 11111 on three copies of lna_analog, so each code of a mismatch sample sat on a different die, and the reach and offsets of one sample were not monotonic in the code (+8.9 mV at 00000 against +14.5 mV at 10000 in one sample). The bench now holds one copy and steps the code, so every figure of a sample comes from one die.

### DAC bench biased by the wrong diode
The DAC bench biased its units from a 56u/2u diode at 50 uA, which gave 1.79 uA a unit, where bias_gen sets 2.1 uA. The trim_dac row (31 units, at most 61 uA) passed only at that bias. The bench now biases the DAC from the five-unit diode of bias_gen at 10.5 uA, and the row dac_full_scale allows 58.6 to 71.6 uA for the real unit. The extracted DAC gives 64.2 to 65.7 uA over the four corners.

### Start-up record on the extracted core
The start-up deck took about 210 s a run on the extracted core against about 70 s on the schematic, because the extraction brings every finger of M1, M2, M2c and the DAC as its own device. With the sine step clamp (Benches, below) a startup run took 168 s on average and 196 s at most in the whole sign-off run of commit 8d87fcb (24 runs, clean-clone CI, wall time of each run from the times of its files, with the runs sharing 8 cores), the sim run 393 s and an overload run up to 129 s. The plan's budget of 3 minutes a run is set for the schematic, and on the extracted core a startup run comes close to it. That whole CI took 19 min 57 s on 8 cores and 124 minutes of CPU time, against 14 min 43 s and 92 minutes for the core as first drawn. Which runs grew was not measured run by run.

## Margin over the whole range
The core was taken over the four sign-off corners and the four crossings with dfb_core extracted with wire resistance (`make rc`) and through the op, ac, noise, loop, bias_loop and comparator benches at the crossings (`make crossings`). The figures below name their run. "Schematic" there means dfb_core drawn but no wire resistance where the run says so.

### Load drop against the corners
The load drop was mapped first with an ideal source in place of the reference (vref = vdd less a parameter, 0.27 to 0.37 V, ac, noise and op benches at all eight corners, wire resistance, a scratch copy of the circuits of commit 6e81e28). Each corner binds on a different side. At ss_cold the bandwidth reaches 1.26 GHz only below a drop of about 0.336 V, where vb4 is 0.122 V nominal. At ss_cold_high and ff_cold_wcs the bandwidth needs a drop under about 0.328 V and 0.31 V. At ff_cold the NF rises 4.8 mdB for each millivolt of drop lost, and at ss_hot the boost falls under 1.5 dB below about 0.325 V. At ff_hot_low the boost falls under 1.5 dB above about 0.32 V. The boost at ss_hot_bcs peaks at 1.36 dB near 0.31 V.

The reference of commit f8e8290 gave nearly the same drop at 1.08 V and 1.32 V. It now has a third term: a PMOS diode over 450 um of rppd draws (vdd - vsg)/rt, and a 1.075u mirror of it injects about 2.75 uA into vref at tt. That takes about 19 mV more off the drop at 1.32 V than at 1.08 V. The divider to the diode mpref went from 105 to 62 and then 85 um, and the sinks were retuned to hold the typical drop. Four references were run (`signoff sim` of the wire-resistance copy of benches/crossings.toml, ac, noise and op at the eight corners):

| Reference | BW ss_cold_high | BW ss_cold | NF ff_cold | NF tt |
|---|---|---|---|---|
| commit f8e8290 | 1.161 GHz | 1.203 GHz | 3.119 dB | 3.358 dB |
| injection 1.4u, divider 62 um | 1.234 GHz | 1.236 GHz | 3.187 dB | 3.391 dB |
| injection 1.05u, divider 85 um | 1.258 GHz | 1.247 GHz | 3.213 dB | 3.424 dB |
| injection 1.1u, divider 85 um | 1.266 GHz | 1.249 GHz | 3.223 dB | 3.434 dB |
| injection 1.075u, divider 85 um (kept) | 1.262 GHz | 1.248 GHz | 3.218 dB | 3.429 dB |

ss_cold_high and ff_cold share supply and temperature and differ only in the MOS and rppd corners, so the drop's process and sheet-resistance spread between them decides whether both budgets hold. The kept sizing puts about 53 mV between them, against the 48 mV that both budgets need. A sweep of 300 sizings of the reference alone (scratch deck of bias_gen at the eight corners) found none that met the five drop limits at once (at least 340 mV at ss_cold, 305 mV at tt, 336 mV at ss_hot and 277.5 mV at ff_cold, at most 326 mV at ss_cold_high). The nearest needed a common scale of the drop that a longer rref did not give on the one sizing where it was tried. The kept sizing meets the bandwidth at ss_cold_high and misses the NF budget at ff_cold by a few millidecibels. After the trim reach fix below it stands at 1.254 GHz and 3.155 dB capacitance-only (`make rc` at commit 568d5fb). Both stand in signoff/pending with the ss_cold bandwidth, which the vb4 floor holds.

The first run of `make crossings` with the new reference stopped in the op bench at ss_cold_high with a time step too small at 69 ns of the power-up ramp. The new diode node vpv had no wire load, unlike every other node of bias_gen, and ngspice could not follow it through the ramp. It now has the same 10 fF estimate, and the op deck runs at all eight corners.

### Boost at ss_hot_bcs
The loads sit at the peak of the boost over their drop at ss_hot_bcs, 1.36 dB with wire resistance, so a bias alone cannot reach 1.5 dB there. Three stronger loads were tried on the schematic with the ideal drop source. M4 1.25 times wider (replica scaled) cost about 6 % of the bandwidth at ss_cold at equal drop. M3 1.71 and M4 1.8 times wider with 1.2 times the rppd conductance, at a 0.25 V drop, raised NF at tt from 3.21 to 3.67 dB and at ss_hot from 3.50 to 4.12 dB, and left an imbalance of 1.035 dB at ss_hot_bcs. A lower Rp alone (1.2 times the conductance) lowered the gain at the hot corners to 16.3 to 16.7 dB and raised the imbalance. None is kept, and the load bias of the plan (a target under the weakest corner's peak) has nothing to act on while the loads keep their strength. The boost at ss_hot_bcs is 1.337 dB capacitance-only (`make rc`, commit 568d5fb).

### Bias mirrors at the crossings
Four changes were tried on the mirror margins at ff_hot_low and ss_hot_bcs (op bench at the eight corners).

1. NMOS mirrors at 2/5 of their width (mn0 10u/4u), rbn 3.3 um, wider cascodes on the legs that lost headroom. Every device on vng shares one gate voltage, and its vdsat rose by about 100 mV (mn0 256 to 357 mV at ss_hot). mnc1, mnc5 and the load-amplifier tail cascodes then fell 12 to 73 mV into triode at ss_hot and ss_hot_bcs, because their drains sit at vdd less the PMOS stack, at vb_dac and at the amplifier inputs less a vgs. Not kept.
2. PMOS legs at higher inversion (mp0 26.7u, mpcs 353.8u). mp0 and mpcs reached 40 mV at the bcs corners, but the larger vsg of mp0 pulled vpc down and left mnc1 at 17 mV at ss_hot, a sign-off corner. Not kept.
3. Each NMOS cascode sized for its own leg (mnc0 130u, mnc1 56u, mnc2 64u, mnc3 16u, mnc4 240u, mnc5 38.4u), mpc0 162.5u and mpccs 2160u, rbp 13.0 um, with mpcs, mn3 and mn4 trimmed back to their currents. The crossing misses fell from 17 to 8 with no new ones, and every op row at the sign-off corners is met. Kept.

Earlier tries were a 1/5 width (the same collapse as the first, by 125 to 183 mV), shorter mirror devices at equal W/L (26.5 mV of summed margin at ff_hot_low) and a Vgs-multiplier gate for vb_casc (130 to 170 mV of spread against a 118 mV window). In the reference leg vds(mn0) + vds(mnc0) = vgs(mn0), which at ff_hot_low is less than the two vdsat plus 60 mV, and the m2r and m2cr margins sum to about 31 mV there, so the remaining misses need a level shift of the mirror gate, whose current the 600 uA budget does not leave.

### Trim reach at ff_hot_low
With the new reference and the mirror cascodes, the reach up from code 11111 at ff_hot_low was 29.4 mV against 30 mV (op bench). The r5 copies of the m3 replica are now 0.9 % longer, which sets outp about 2 mV low at code 10000 and moves that much reach from the low side to the high side. The reach is 31.5 mV up and 40.2 mV down at ff_hot_low, and at least 33.6 mV at the sign-off corners. The same shift made on the outn side (mn4 0.8 % wider) cost 9 mV of vb4 at ss_cold and was not kept. The DAC unit was left at 2.1 uA.

### Transistor IIP3 at tt
The drop reference of commit f8e8290 raised the load gates and lowered the transistor IIP3 at tt to -5.6 dBm (at -30 dBm a tone). The kept reference sets the tt drop at 0.311 V (op bench) and gave -4.90 dBm, and -4.97 dBm with the mirror cascodes and the trim reach fix above (twotone bench at tt, commit 568d5fb). Three attempts toward -4 dBm were run. A lower tt drop helps most (schematic, ideal drop source: -6.94 dBm at 0.327 V, -5.17 dBm at 0.30 V and +0.81 dBm at 0.27 V), but at 0.27 V the boost at tt falls to 1.41 dB and NF rises to 3.62 dB with wire resistance. A stronger M4 at equal drop lowered it (-7.48 and -7.78 dBm at 1.25 and 1.5 times the width). The kept reference is the third. The row stands in signoff/pending with -4.97 dBm.

### Layout of outp and outn
The extraction of commit f8e8290 put 76 fF of wiring on outp, 32 fF of it to rfin, and 87 fF on outn, 43 fF of it to d2. The core now has short source straps on the CG row, narrow finger pads, outp on a narrower TopMetal1 strap and on TopMetal1 to the plate of its coupling capacitor, and outn reaching cc3 and cn through a 2 um bar and 3 um risers. outp carries 64.0 fF (26.5 fF to rfin) and outn 77.0 fF (34.5 fF to d2). About 18 fF of the outp to rfin coupling lies in the transistor cell's own Metal1 strips. The bandwidth with wire resistance rose by about 3 % at the four corners that were run (ss_cold_high 1.161 to 1.193 GHz, tt 1.428 to 1.470 GHz), and NF did not change. Three DRC failures of the redraw were fixed: a TopMetal1 notch at the cc4 tab (TM1.b), a TopVia1 enclosure (TV1.d) and a Metal4 notch in the fault build (M4.b). The current-density table is tighter after it: the d2 bus is rated 6.8 mA and the cascode drain strap 6.4 mA against 6.0 mA.

### Cost of the changes
The bias block draws 598.7 uA at tt (bias_loop bench) against its 600 uA row, 606.6 uA at ff_cold_wcs and 599.9 uA at ss_cold_high. The load reference now draws 26.8 uA, with the injection leg inside it. Eight mismatch samples at each sign-off corner keep vb4 at 0.116 V at least (ss_cold) and vb3 at 0.165 V (ss_hot) (op bench, commit 568d5fb).

## Budgets that the first cut moved
The plan's budgets were checked against the circuit. Where the circuit disagrees, it is followed.

| Item | Plan | First cut (tt, schematic) | Reason |
|---|---|---|---|
| I1, I2 | 2.0 mA, 3.0 mA | 2.5 mA, 3.9 mA | gain at gm/gds near 0.5 needs the higher gm |
| gm1 + gmb1, gm2 | 26 mS, 39 mS | 35 mS, 53 mS (make size) | as above |
| CG sink | MOS or rppd | rppd, 146 ohm | F - 1 share 0.34 against about 0.7 for a MOS sink at 0.39 V |
| Input capacitance | at most 1 pF | about 1.3 pF | 4 pF coupling to a 1.9 pF CS gate |
| Gain at tt | 20 to 22 dB | 17.4 dB (ac) | gm/gds near 0.5 and a 1.2 V supply limit Vsd to about 0.22 V |
| Noise factor F - 1 at tt | 1.05 | 3.5 (NF 6.6 dB) | triode load noise near 3 gds |
| Trim unit | from the DC resistance | 15 uA, 2.7 mV a step at tt, 5 mV at ss_hot | op bench, codes 00000 and 11111; the ff_cold reach needs the larger unit |
| Bias, comparator and logic | 0.5 mA | 1.0 mA (sim bench supply current less I1 and I2) | larger replicas against offset |
| Power | 6.6 mW | 8.8 mW (sim bench) | higher core and bias currents |

## Calibration logic

### A permanent half unit does not centre the search
The plan put a permanent half unit into outn to centre the truncating search. In the startup bench at ss_hot the search ended on code 15 with +4.1 mV left, where code 16 gave -0.45 mV. The search keeps the largest code at which outp is still above outn, so the residual lies between 0 and one step whatever constant offset the half unit adds. The half unit is now steered by cal_done: into outp during the search and into outn once it is done, which moves the residual by half a step to within half a step of zero. The same run then ended at -0.44 mV. In the revised core the DAC feeds the CS replica, so the half unit sits in the replica during the search and is dumped at cal_done, which raises outn by half a step.

### One search for each ngspice process
Icarus runs once per process. After `alterparam` and `reset` ngspice reports that the VVP simulation has already run, and the logic outputs stay at 0. Every deck that holds cal_logic therefore runs one transient, and the logic test runs one ngspice process per target code.

### d_cosim output delay
With `delay=10p` on the d_cosim model, Icarus reported an output scheduled with an impossible delay at 10 ps. The delay is 100 ps, which stands for a clock-to-output time. The bridges use 10 ps (ADC) and 20 ps edges (DAC), set explicitly.

### Wait before the first decision
With eight wait cycles and rst_n released as vdd passes 1.08 V, the first strobe came 0.65 us after the release (0.60 us after the end of the ramp), inside the 1000 ns that the startup_settle row allows for bias settling. At tt the search still ended on the same code (startup bench with an 8-cycle build, run once by hand, code 11, 0.69 mV after trim), because the core had settled in 0.58 us. The logic now waits 24 cycles, so the search takes 46 cycles from release against 48, and the startup bench releases rst_n at 1.08 V. The project row first_strobe_after_settle holds the first strobe at least 1000 ns after the ramp.

## Model

### The cubic terms gave the model a second operating point
With the quadratic and cubic terms of M1 to M4 written as plain polynomials in the gate drive, the model's DC solution left the circuit's operating point at some corners, because the polynomials turn over a few hundred millivolts away and give the nodes a second solution. Each term took its drive through u_max tanh(u/u_max), with u_max the span of the sweep that measured it. That kept the first three derivatives at the operating point and bounded the terms outside the sweep, but see the next note.

### A soft limit at the sweep span distorted the signal
With the drain-voltage terms added from the two-dimensional sweeps (gate drive within 0.1 V, drain within 0.15 V of the operating point), the tanh limit at the span of each sweep bent the drives that a -24 dBm tone already reaches at the outputs. The model bench gave an IIP3 of -3.18 dBm at tt and an IM3 slope of 1.13 between -30 and -24 dBm a tone, where the transistors gave a slope near 3: the limit, not the polynomial, made the products. Every drive now passes through x/(1+(x/L)^8)^(1/8) with L = 0.3 V, which changes a drive by under 1 % up to 0.18 V and still bounds the terms, so the DC solution stays at the operating point at all four corners (model bench, start-up rerun on the final code at each corner).

### Two-tone levels
At -30 and -24 dBm a tone the third-order products of the transistors rose with a slope of 2.65 (twotone bench at tt, extracted core), because fifth-order products were within 24 dB of them at -24 dBm; the intercepts from the two levels then differ by more than the 2 dB that the model row allows. At -36 and -30 dBm the slope is 2.89 and the two intercepts are -5.89 and -5.59 dBm. The bench and the model use -36 and -30 dBm.

### A reversed balance sign fails the start-up rows
In a scratch copy, the model's balance output was written as V(outn, outp) in place of V(outp, outn), so the search read every decision turned round. The model bench at tt (signoff sim, one run, outside CI) then ended the rerun on code 0 where the search on the transistors' trim curve reaches 17 (code_error 17 against at most 1), and the offset after calibration was 43.9 mV, 16.9 LSB (against at most 1). Both rows fail. The copy was discarded.

### The model's code is compared with a search on the transistors' trim curve
The startup bench and the model bench run in separate processes and share no results, so the model bench cannot read the startup bench's code at the same corner. It runs the same search (measure.trim.search, the SAR of rtl/sar_search.sv written out in Python, with the half unit in the replica) on the trim curve that it measures on the transistors at that corner, and prints that code as circuit_code beside the model's. The startup bench's code at each corner is printed as a stretch row beside both, so the three can be read together; in the whole sign-off run of commit 350788a the model, the search and the startup bench ended on the same code at each of the four corners (tt 17, ss_cold 15, ss_hot 16, ff_cold 17; extracted core and model).

### Noise plots are not always noise1
After an operating point and several ac runs in the same deck, ngspice named the spectrum of the first noise run noise2. The model bench therefore reads each noise result with `setplot previous` right after its run. The noise bench's deck runs one ac before its noise runs and reads noise1 and noise3, which holds for that deck as written.

## Balance comparator

### Decision stuck at 1
A NAND input loads each StrongARM output by the latch's own state, which gave a systematic offset above 8 mV. An inverter stage now sits between each latch output and the NAND latch.

### Glitches on close decisions
While undecided, both StrongARM outputs sit at 0.44 V to 0.53 V, below any inverter threshold, so set and reset were asserted together. Each output is now detected against the other (the PMOS source of each detector sits on the opposite output).

### Offset of the cross-coupled pair
The first seeds gave 5.7 mV and more than 8 mV of offset. At this high input common mode the input pair falls into triode, and the offset of the cross-coupled NMOS reached the input at 1.46 times. A weak tail (0.5u/2u), 6u/1u cross-coupled NMOS and 50 fF on the pair's drains bring that factor to 0.30. The 30-sample sigma is 1.50 mV (comparator bench).

### Filter rejection at ff_cold
The 20 kohm filter gave 39.6 dB at 900 MHz at ff_cold, under the 40 dB of the plan. The resistor is now 26 kohm (26 ns with 1 pF).

### Seeds in the comparator bench
`setseed N` in a .control section does not fix the mismatch draw, because the draws are made when the netlist is read: the same deck gave 3.50 mV and then -1.30 mV. `.option seed=N`, which the sign-off tool writes for each sample, repeats exactly.

## Benches

### Tone measurement needs fine steps in the burst only
A global maximum step fine enough for a 900 MHz tone (under 55 ps) would make the whole start-up record slow, so the steps are held fine during the burst alone, with a 2 ns maximum step elsewhere.

The first clamp was a pulse train on a resistor with a breakpoint every 46.3 ps. ngspice cuts the step to a tenth of the breakpoint spacing after each breakpoint, and the 1 ps edges gave four breakpoints a period, so the burst took about 500 time points a nanosecond. On the extracted core that was half of the 23,000 points of a startup run, and 80 % of the 102,000 points of the sim run (893 s, the longest run of the whole sign-off). The clamp is now a 1 V sine at twice the tone frequency on an RC node of its own, switched on and off with the tone. Its truncation error holds the step at 32 to 47 ps with no breakpoints (tested on an RC low-pass at 900 MHz: the fitted amplitude is 0.03 dB and 0.14 degrees from the exact answer). At tt the startup run went from 22,953 to 11,858 points and 181 s of CPU, with the same code, offsets and a tone gain of 18.25 dB against 18.26 dB, and the overload run at ss_hot took 100 s against up to 444 s, with recovery at 190.7 ns against 191 ns (signoff sim, extracted core).

## Build

### Debian's Python is externally managed
On a clean clone with an empty HOME and the system PATH, `make deps` stopped at once: pip refused to install into Debian's Python 3.13 (externally-managed-environment, PEP 668). Earlier clean-clone runs did not meet this, and the PATH they ran with was not recorded. `make deps` now creates a virtual environment under build/venv and installs the packages there, and the Makefile puts its bin folder first on the PATH of every recipe, so the bench commands that signoff starts use it too. .ci/run installs python3-venv from Debian.

### Drawn GDS changed by drawing it again
After the whole sign-off run, `make rc` drew the layout again, and the datasheet then listed both GDS files as different from those the run had recorded, although the geometry was the same. KLayout writes the time of writing into the GDS library and structure records, so two drawings of one commit differed in 108 bytes. The layout script now writes the GDS without timestamps, and two drawings are identical byte for byte.
