Design review
=============

The plan was reviewed before any design work, by reading it against the specification and working concrete cases through it by hand. The findings R1 to R10 are those of that review. S1 is a later case found the same way. R11 to R15 come from the review of the revised plan, R15 from a run of the first cut under a strong input. R16 to R20 come from the review of the drawn core, which read the circuits, benches, model, logic, layout and documents and ran single benches, among them the core extracted with wire resistance. G1 to G4 come from the review of the planned gain steps, which are not built yet. R21 to R24 and W1 to W5 come from the review of the RF-grade core and of the plan's section on margin over the whole range. Their rows name the runs of ``make rc`` and ``make crossings`` at commit 568d5fb, outside CI. Each row names the bench or run that now covers the finding and the figure that it gave.

Figures of the rows R1 to G4 come from the whole sign-off run of commit 350788a (``make test`` in .ci/run on a clean clone, ``signoff run signoff/lna.toml`` at the four corners tt, ss_cold, ss_hot and ff_cold), whose circuits and drawn layout are those of commit 8d87fcb. In that run dfb_core and trim_dac are simulated from the netlists extracted from their drawn layouts, with wiring capacitance only, and bias_gen, balance_comparator and the kit cells from their schematics. A row that names another run says so. The circuits and the drawn wiring of outp and outn have changed since that run (the load drop reference, the mirror cascodes of bias_gen), and the whole sign-off run of commit ccff160 gives the present figures in the README and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 25 16 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - R1
     - Triode load noise and the sink noise exceed the noise budget, so NF lands near 4 dB at tt and above 4.5 dB at ss_hot.
     - blocks noise_figure
     - First cut: higher gm1 and gm2, rppd sink. It still gave 6.6 dB, because PSP gives the short triode loads about 3 gds of noise. Revised core: an rppd across each load carries most of its current, the CG runs at 1.1 mA, the CS is cascoded and the DAC left the outputs.
     - noise bench, F-1 shares by device group at every corner
     - NF 3.29 dB at tt, 3.59 dB at ss_hot, 2.59 to 3.05 dB elsewhere (extracted). F-1 at ss_hot 1.29: Rp3 0.30, M2 0.24, R5 0.20, M3 0.20, M1 0.15, Rp4 0.08, M4 0.06, Rg2 0.02, bias 0.02.
   * - R2
     - The trim range was sized with the RF output resistance, while at DC the loop is open and the outputs sit near 60 to 80 ohm, so the range falls short.
     - blocks offset_after_trim
     - Unit sized from the DC resistance at the lowest corner; in the revised core the DAC feeds the CS replica, one 2.1 uA unit moving I2 by about 42 uA.
     - op bench at codes 00000, 10000, 11111 at every corner; project rows op_trim_reach_low and op_trim_reach_high (at least 30 mV)
     - Reach at least 41.4 mV down (ss_cold) and 34.1 mV up (ff_cold); range 76.2 to 85.1 mV, so one step is 2.5 to 2.7 mV.
   * - R3
     - Both loads share one gate bias, so balance needs W4/W3 equal to I(M4)/I(M3); otherwise the outputs start 25 to 45 mV apart.
     - blocks offset_after_trim
     - Revised core: each load has its own gate bias from a replica loop that holds its drop at the same reference, so the ratio no longer sets the balance.
     - op bench, offset at code 10000 (project row op_offset_mid, within 15 mV)
     - -2.3 to +2.5 mV at the four corners.
   * - R4
     - vb_cg = V(rfin) + Vgs1 leaves no room for a cascoded feed at ss_cold, the sink leaves saturation and the CG current drops.
     - blocks gain, s11, noise, offset at ss_cold
     - One long weak-inversion PMOS feeds the M1 replica, not cascoded; 280 ohm sink.
     - op bench margins of M1 and of the feed at every corner
     - M1 margin 0.26 V or more; feed margin 0.059 V at ss_cold, 0.25 V at tt.
   * - R5
     - Triode loads near gm/gds = 1 cancel the CG input conductance, S11 fails and rfin can get a right-half-plane pole.
     - blocks s11, stability
     - rppd across each load, so gm over the load's whole conductance stays low; loads biased from replicas referenced to vdd.
     - loop bench (min_input_conductance_ms); op rows op_load_k3 and op_load_k4 (at most 0.45)
     - Least input conductance 12.6 mS (ss_hot); k3 0.30 to 0.36, k4 0.29 to 0.34; worst S11 -9.06 dB (ss_hot).
   * - R6
     - The CG current is fixed, so outp follows vdd while outn follows it only in part; the offset moves with the supply.
     - blocks offset_after_trim at ss and ff
     - Both loads held by loops to the same drop below vdd, so both outputs follow vdd.
     - op bench mid-code offset, startup offset_before_mv at every corner, overload bench supply steps
     - Offset before trim 0.92 to 3.77 mV in magnitude at the four corners; offset shift after the 5 % supply steps at most 0.035 mV.
   * - R7
     - Gain times bandwidth is about 2 gm1/(2 pi C), so a high gain at the slow corner leaves too little bandwidth.
     - blocks bandwidth at ss
     - Gain held near 18 to 20 dB; M1 narrowed to 180 um and M4 to 25 um once the drawn wiring was known.
     - ac bench at every corner
     - 19.9 dB and 1.26 GHz at ss_cold, 18.7 dB and 1.50 GHz at tt.
   * - R8
     - The search keeps a bit while outp is above outn, so it truncates and the residual lies between 0 and one step.
     - degrades offset margin
     - A half unit steered by cal_done (see R12).
     - startup bench offset_after_mv; logic bench, every code and offsets 0.1, 0.5 and 0.9 of a step above it
     - After trim at most 0.88 mV at the four corners and 3.18 mV over 20 mismatch samples.
   * - R9
     - With the latch clocked from clk and both signals through bridges, the logic reads the decision of the previous edge.
     - breaks calibration if missed
     - The comparator is clocked by clk AND strobe, strobe moves on falling edges only, and the decision is read at the next rising edge.
     - startup bench waveform; logic bench check of strobe timing
     - 46 cycles to cal_done and a final code within half a step at every corner; the logic bench passes 3071 checks.
   * - R10
     - A global step limit fine enough for the 900 MHz burst would make the start-up record too slow for CI.
     - breaks the CI time
     - Fine steps during the burst only, 2 ns maximum step elsewhere: first breakpoints every 46.3 ps, now a sine at twice the tone frequency on an RC node of its own, whose truncation error holds the step near 45 ps without breakpoints.
     - run times of the whole sign-off run
     - A start-up run took 168 s on average and 196 s at most of wall time on the extracted core, and the sim run 393 s; the whole CI took 19 min 57 s on 8 cores and 124 minutes of CPU time.
   * - S1
     - rst_n may be released as the supply ramp ends, and with eight wait cycles the top bits are decided while the bias may still be settling.
     - can end outside the offset limit
     - 24 wait cycles (46 cycles to cal_done against 48); rst_n is released no earlier than vdd reaching 1.08 V. The double feedback is held for the first eight wait cycles.
     - project row first_strobe_after_settle; startup bench at every corner
     - First strobe 1400 ns after the ramp, bias settled by 451 ns.
   * - R11
     - No noise margin at ss_hot once the gate stack, the load bias floor and a real Cin and Rg2 are counted: F-1 grows to about 1.6 there.
     - blocks noise_figure at ss_hot
     - F-1 budget of 1.3 at tt and 1.6 at ss_hot on the schematic; Cin 10 pF with Rg2 2.6 kohm counted; the bit settling is met by a matching lead on the CS replica gate instead of a smaller Rg2.
     - noise bench at ss_hot with the real bias block, shares printed; bias_loop bench MSB settling
     - F-1 1.24 at ss_hot on the schematic (3.50 dB, ``signoff sim`` with ``--schematic`` on the same commit), 1.29 extracted (3.59 dB), Rg2 share 0.02; MSB settling 79 to 91 ns against 150 ns.
   * - R12
     - The half unit moves the residual the wrong way if it joins the replica at cal_done; the comparator's share of the offset budget is 6 mV, not 4.5 mV.
     - blocks offset_after_trim at the high-resistance corner
     - The units enter the CS replica as the complement of the code, and the half unit sits in the replica during the search and is dumped at cal_done, so outn rises by half a step.
     - startup offset_after_mv at every corner and over 20 mismatch samples; comparator bench sigma
     - After trim 0.06 to 0.88 mV at the four corners against half a step of 1.2 to 1.4 mV; comparator sigma 1.50 mV.
   * - R13
     - CG gate stack at ss_cold: rfin near 0.46 V puts vb_cg near 1.02 V and the PMOS feed out of saturation.
     - breaks op_feed_margin
     - 280 ohm sink and a narrower M1, so V(rfin) is 0.30 V at ss_cold; the feed runs in weak inversion.
     - op bench at every corner, row op_feed_margin
     - Feed Vsd - Vsdsat 0.059 V at ss_cold, 0.064 V at ss_hot.
   * - R14
     - Load gate bias near ground: a mirror sink cannot hold a replica gate near 0.1 V at ss_cold.
     - breaks the k limit at ss_cold
     - Each load gate comes from an amplifier whose output stage is a PMOS source over a triode NMOS pull-down, inside a replica loop; its stability is shown by the bias_loop bench.
     - op bench (vb3, vb4, the output devices' margins, k with and without the rppd); bias_loop bench (phase margin, loop gain)
     - vb4 0.166 V and vb3 0.236 V at ss_cold (see R19), with each PMOS output at least 0.63 V above its Vsdsat at every corner; phase margin 61.9 to 70.6 degrees and DC loop gain at least 33.6 dB (ss_hot) at every corner.
   * - R15
     - A strong input burst after calibration starts the relaxation oscillation of the cross-coupled loads at the slow corners.
     - the receiver goes deaf until reset
     - rppd across each load, so k with it is 0.29 to 0.36; bias reference fast enough to recover from a supply step.
     - overload bench: bursts from -30 to 0 dBm at 0.4 and 0.9 GHz and 5 % supply steps, at every corner; rows overload_recovery and no_limit_cycle
     - Recovery 132 to 160 ns against 200 ns, no limit cycle at any corner, offset shift at most 0.035 mV.
   * - R16
     - Wiring resistance. With dfb_core extracted with wire resistance, NF was 4.50 dB at tt and 4.79 dB at ss_hot and the gain at tt 16.1 dB, because the vss pin was one label at the end of a 0.9 um bus (about 7 ohm to each M2 source finger) and the M1 sources sat about 9 ohm from rfin.
     - blocks noise_figure at ss_hot once resistance is counted
     - Core redrawn to a wiring budget per net: M2 sources straight down to a vss strap along the bottom edge, M1 sources to an rfin strap on Metal5 and TopMetal1, outp on TopMetal1, vdd strap along the top edge, gate buses fed from both ends.
     - ``make rc``: ac and noise at the four corners with dfb_core extracted with wire resistance, beside capacitance only, judged against 0.2 dB of NF and 0.5 dB of gain with every binding row met (outside CI)
     - At commit 350788a (and 8d87fcb before it): NF 3.36 dB at tt and 3.67 dB at ss_hot (0.07 and 0.08 dB over capacitance only), gain at most 0.12 dB lower (ss_cold), every binding row met, the tightest the bandwidth at ss_cold at 1.203 GHz.
   * - R17
     - Current density. The 6 mA CS path ran through a 1.5 um Metal4 trunk (4 mA/um against 2 mA/um) with 12 Via3 cuts at each end (4.8 mA against 6 mA).
     - long-term reliability of the core
     - Every strap and via row of the CS and CG paths and the supplies has a design current in the layout script, asserted against the kit's DC densities as it is drawn; the outn trunk is 3.5 um of Metal4 with 28 cuts on each via level.
     - assertions of tools/layout.py, run by ``make layout`` in every CI build (38 ratings printed)
     - Every rating at or above its design current; the least headroom is the vdd riser, 10 mA rated for 9 mA, then the outn trunk, 7 mA for 6 mA.
   * - R18
     - Model distortion. The model's IIP3 is +5.9 dBm, where a transistor two-tone run gave -3.4 dBm at -30 dBm a tone and -2.7 dBm at -24 dBm, because the model carries the gate-voltage terms only.
     - the model is wrong on a figure that it covers
     - Quadratic, cubic and cross terms of M1, M2c, M3 and M4 in gate and drain voltage from two-dimensional dc sweeps of lone devices at their operating point, M2 in its gate voltage; the soft limit of each drive moved to 0.3 V with a sharp knee, so that it leaves the signal alone. The two-tone levels are -36 and -30 dBm a tone, where the transistors' slope is near 3.
     - twotone bench at tt in CI: rows twotone_slope (2.7 to 3.3) and model_iip3_agreement (at most 2 dB); the stretch row iip3 on the model and twotone_iip3 on the extracted core
     - Extracted core: IIP3 -5.89 dBm at -36 dBm a tone and -5.59 dBm at -30 dBm, slope 2.89; model -5.29 and -5.18 dBm, 0.59 dB above, slope 2.95. Model IIP3 at the other corners -6.28 (ss_cold), -3.96 (ss_hot), -6.17 dBm (ff_cold).
   * - R19
     - Load-gate bias floor. vb4 was 0.08 V at ss_cold, under the 0.1 V floor of R14, with its loop gain at 29.5 dB, and 0.045 V in one of 8 mismatch samples; bias feeds kept 0.03 to 0.06 V while the notes said 0.14 to 0.17 V; the op bench drew its three codes on three dies.
     - degrades the bias loops at ss_cold; untrue documents
     - Load drop raised, then taken from a reference that follows the rppd corner only in part; wider cascodes and pairs in bias_gen; the op bench steps the code on one copy of lna_analog.
     - op rows op_load_gate_vb3 and op_load_gate_vb4 at every corner and their _mismatch rows over 8 samples at ss_cold; op_bias rows of at least 30 mV on every bias device
     - vb4 at least 0.166 V and vb3 at least 0.224 V at the four corners, 0.131 V and 0.194 V over the 8 samples; least bias margin 32.6 mV (mn1, ss_hot); vb4 loop gain 39.5 dB at ss_cold.
   * - R20
     - Checks that cannot fail. gain_error_db is signed under a lone maximum; the model's start-up rerun has no row; the DAC bench biased a unit at 1.79 uA where the circuit gives 2.1 uA.
     - a broken model or DAC would pass
     - DAC bench biased by the five-unit diode of bias_gen, its row set from the real unit. gain_error_db is a magnitude (the signed figure is printed beside it). The model bench runs the search on the trim curve that it measures on the extracted core and prints that code beside the model's final code; rows hold the difference within one code and the model's offset after calibration within one LSB at every corner.
     - trim_dac row dac_full_scale (58.6 to 71.6 uA); model rows model_gain_agreement, model_startup_code and model_startup_offset at the four corners; a copy with the model's balance output reversed, run once at tt outside CI
     - Full scale 64.2 to 65.7 uA over the four corners (``signoff run signoff/trim_dac.toml``). Gain error at most 0.012 dB, code difference 0 and offset after calibration at most 0.31 LSB at the four corners. The reversed copy ended on code 0 against 17 with 16.9 LSB left, and failed both start-up rows.
   * - G1
     - Offset against balance in the low gain steps: shunts sized for 900 MHz balance leave a systematic DC offset of 17 to 31 mV, and shunts sized for equal DC drops leave 1.0 to 2.6 dB of imbalance.
     - blocks the offset or the balance row of the steps
     - Not built in this revision.
     - signoff/pending, row gain_steps
     - none yet
   * - G2
     - Switch size against bandwidth: switches small enough for the bandwidth at ss_cold are a quarter of the step-2 shunt and spread by a factor of two over the corners.
     - blocks bandwidth at ss_cold, or uses most of the step and balance budgets
     - Not built in this revision.
     - signoff/pending, row gain_steps
     - none yet
   * - G3
     - The specification asks for a script of the project's own that measures LU.b and the wide-metal spacing.
     - blocks a release
     - Not adopted: the sign-off's KLayout DRC deck checks both rules on every drawn leaf, and the project writes no check that the sign-off makes.
     - signoff/pending, row rule_scripts (a written exception); the planted fault core_ties_short, caught as LU.b by ``signoff run signoff/dfb_core.toml``
     - core_ties_short caught in the dfb_core run (faults 2 of 2).
   * - G4
     - The plan's budget table gave M1, M3 and M4 sizes that differ from the drawn core by up to a factor of two.
     - cosmetic
     - The plan's table follows the circuit; circuits/dfb_core.spice holds the sizes with their reasons.
     - none needed
     - M1 180 um, M3 7 um with 390 ohm, M4 25 um (circuits/dfb_core.spice).
   * - R21
     - Bandwidth at the crossings with wire resistance: 1.161 GHz at ss_cold_high and 1.164 GHz at ff_cold_wcs against 1.2 GHz, 1.203 GHz at ss_cold; capacitance-only 1.212 and 1.218 GHz.
     - blocks the bandwidth row inside the specified range
     - Less wiring capacitance on outp and outn in the drawn core (64 and 77 fF against 76 and 87 fF), and a load drop reference that falls with the supply by an injection into vref.
     - ``make rc`` at the eight corners; signoff/pending, rows rc_bandwidth_ss_cold and rc_bandwidth_ss_cold_high
     - With wire resistance 1.254 GHz at ss_cold_high, 1.339 GHz at ff_cold_wcs and 1.244 GHz at ss_cold, every corner above the 1.2 GHz row; the plan's 1.26 GHz floor is missed at ss_cold and ss_cold_high.
   * - R22
     - Boost spread: 1.23 dB at ss_hot_bcs, under its 1.5 dB row, to 2.35 dB at ff_cold_wcs, because a and b grow with about the square of the sheet resistance.
     - blocks the boost row at a crossing; costs the bandwidth of R21
     - The drop reference now falls at 1.32 V, which lowers the boost at the wcs corners. Stronger loads were tried and not kept (NF at tt +0.46 dB).
     - ac bench in ``make rc`` and ``make crossings``; signoff/pending, row crossing_ss_hot_bcs_boost
     - 1.337 dB at ss_hot_bcs (capacitance only) to 2.18 dB at ff_cold_wcs; 1.5 dB or more at the other seven corners.
   * - R23
     - Self-biased cascodes of bias_gen: mnc0 30 mV and m2r 7 mV into triode at ff_hot_low; mn0, mp0 and mpcs under 30 mV there; nine devices under 30 mV at ss_hot_bcs; M2 at 9 and 13 mV against 50 mV.
     - mirror ratios and the bias currents move at the edges of the range
     - Each NMOS cascode sized for its own leg, wider PMOS cascodes, vb_casc fed mostly from vdd.
     - op bench rows at the eight corners; signoff/pending, row crossing_bias_margins
     - Misses at the crossings from 17 to 8: mnc0 -39 mV, m2r 7 mV, m2cr 23 mV and M2 25 mV at ff_hot_low; mn0 25 mV, mn1 29.8 mV and M2 38 mV at ss_hot_bcs. Every op row met at the sign-off corners.
   * - R24
     - Linearity lost unseen: the transistor IIP3 at tt fell from -3.4 to -5.6 dBm with the drop reference of the last revision, and no row held transistor linearity.
     - a regression that no check sees
     - Project row twotone_iip3, at least -4 dBm at tt; a lower tt drop from the new reference.
     - twotone bench at tt in CI; signoff/pending, row lna:spec:twotone_iip3
     - -4.97 dBm at tt; -6.42 dBm at ss_cold_high and -3.98 dBm at ss_hot_bcs (``make crossings``).
   * - W1
     - The boost cannot be biased up at ss_hot_bcs: the loads already sit at the peak of a over their gate bias there, and a loop that aims past it turns its sign.
     - the first draft's fix would not reach the row and could latch the loads off
     - Confirmed with an ideal drop source: the peak at ss_hot_bcs is 1.36 dB near 0.31 V. No load bias was built, because the stronger loads that it would act on cost NF.
     - ac bench with the ideal drop source at eight corners (design notes, Margin over the whole range); load_loop_started in ``make crossings``
     - load_loop_started met at the eight corners (at most 0.76 mV; the whole sign-off run of commit ccff160 and ``make crossings``).
   * - W2
     - Gain times bandwidth of about 12.4 GHz (11.8 with wire resistance) at the wcs corners leaves the 1.26 GHz budget 3 to 5 % short; the gain-step switches add up to 40 fF on outp.
     - budgets that cannot hold together as drafted
     - The wiring on outp and outn was cut (about 3 % of bandwidth), and the drop reference lowers the boost at 1.32 V. The gain-step switches are not built.
     - ``make rc``
     - See R21. The 40 fF of the switches are not in this figure.
   * - W3
     - Reaching -4 dBm of IIP3 at tt by the drop alone would take the tt boost to about 1.5 dB and leave no spread for the other corners.
     - two budgets in conflict
     - Confirmed: a 0.27 V tt drop gives 1.41 dB of boost and 3.62 dB of NF. The boost floor and the NF stand, and the IIP3 row keeps its best figure.
     - signoff/pending, row lna:spec:twotone_iip3
     - -4.97 dBm at tt.
   * - W4
     - In the reference leg the margins of mn0 and mnc0 sum to Vgs - vdss(mn0) - vdss(mnc0) whatever drives the cascode gate: -1.8 mV at ff_hot_low with mn0 at 25u/4u.
     - the first draft's fix would not work and would not fit
     - The higher inversion level was tried: at 2/5 width every device on vng gains about 100 mV of vdsat, and three legs (mnc1, mnc5, the load-amplifier tails) fall into triode at ss_hot. Each cascode was sized for its own leg instead.
     - op bench at the eight corners; signoff/pending, row crossing_bias_margins
     - See R23.
   * - W5
     - Holding b lower at ff_cold lowers outn's DC resistance from about 56 to 40 ohm, and the trim reach from 32 to about 23 mV.
     - blocks the trim reach row at the fast corners
     - b was not lowered, so the DAC unit stays at 2.1 uA. The reach at ff_hot_low fell to 29.4 mV with the new cascodes and was restored by setting outp 2 mV low at code 10000 (m3 replica 0.9 % weaker).
     - op bench reach rows at the eight corners
     - At least 31.5 mV (ff_hot_low); 33.6 mV or more at the sign-off corners.
