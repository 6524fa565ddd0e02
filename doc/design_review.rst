Design review
=============

The plan was reviewed before any design work, by reading it against the specification and working concrete cases through it by hand. The findings R1 to R10 are those of that review. S1 is a later case found the same way. R11 to R15 come from the review of the revised plan, R15 from a run of the first cut under a strong input. Each row names the bench or run that now covers the finding and the figure that it gave.

Figures come from the whole ``signoff run signoff/lna.toml`` of this revision at the four corners (tt, ss_cold, ss_hot, ff_cold). In that run dfb_core and trim_dac are simulated from the netlists extracted from their drawn layouts, and bias_gen, balance_comparator and the kit cells from their schematics. A row that names another run says so.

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
     - NF 3.42 dB at tt, 3.67 dB at ss_hot, 2.67 to 3.22 dB elsewhere (extracted). F-1 at ss_hot 1.33: Rp3 0.29, M3 0.25, M2 0.23, R5 0.20, M1 0.15, Rp4 0.08, M4 0.07, Rg2 0.02, bias 0.02.
   * - R2
     - The trim range was sized with the RF output resistance, while at DC the loop is open and the outputs sit near 60 to 80 ohm, so the range falls short.
     - blocks offset_after_trim
     - Unit sized from the DC resistance at the lowest corner; in the revised core the DAC feeds the CS replica, one 2.1 uA unit moving I2 by about 42 uA.
     - op bench at codes 00000, 10000, 11111 at every corner; project rows op_trim_reach_low and op_trim_reach_high (at least 30 mV)
     - Reach at least 35.3 mV up and 33.2 mV down (ff_cold); range 68.5 to 79.9 mV, so one step is 2.2 to 2.6 mV.
   * - R3
     - Both loads share one gate bias, so balance needs W4/W3 equal to I(M4)/I(M3); otherwise the outputs start 25 to 45 mV apart.
     - blocks offset_after_trim
     - Revised core: each load has its own gate bias from a replica loop that holds its drop at the same reference, so the ratio no longer sets the balance.
     - op bench, offset at code 10000 (project row op_offset_mid, within 15 mV)
     - -4.3 to -0.5 mV at the four corners.
   * - R4
     - vb_cg = V(rfin) + Vgs1 leaves no room for a cascoded feed at ss_cold, the sink leaves saturation and the CG current drops.
     - blocks gain, s11, noise, offset at ss_cold
     - One long weak-inversion PMOS feeds the M1 replica, not cascoded; 280 ohm sink.
     - op bench margins of M1 and of the feed at every corner
     - M1 margin 0.28 V or more; feed margin 0.059 V at ss_cold, 0.25 V at tt.
   * - R5
     - Triode loads near gm/gds = 1 cancel the CG input conductance, S11 fails and rfin can get a right-half-plane pole.
     - blocks s11, stability
     - rppd across each load, so gm over the load's whole conductance stays low; loads biased from replicas referenced to vdd.
     - loop bench (min_input_conductance_ms); op rows op_load_k3 and op_load_k4 (at most 0.45)
     - Least input conductance 13.1 mS (ss_hot); k3 0.27 to 0.36, k4 0.27 to 0.32; worst S11 -9.6 dB (ss_hot).
   * - R6
     - The CG current is fixed, so outp follows vdd while outn follows it only in part; the offset moves with the supply.
     - blocks offset_after_trim at ss and ff
     - Both loads held by loops to the same drop below vdd, so both outputs follow vdd.
     - op bench mid-code offset, startup offset_before_mv at every corner, overload bench supply steps
     - Offset before trim 0.36 to 3.0 mV in magnitude at the four corners; offset shift after the 5 % supply steps at most 0.03 mV.
   * - R7
     - Gain times bandwidth is about 2 gm1/(2 pi C), so a high gain at the slow corner leaves too little bandwidth.
     - blocks bandwidth at ss
     - Gain held near 18 to 20 dB; M1 narrowed to 180 um and M4 to 25 um once the drawn wiring was known.
     - ac bench at every corner
     - 19.6 dB and 1.31 GHz at ss_cold, 18.1 dB and 1.62 GHz at tt.
   * - R8
     - The search keeps a bit while outp is above outn, so it truncates and the residual lies between 0 and one step.
     - degrades offset margin
     - A half unit steered by cal_done (see R12).
     - startup bench offset_after_mv; logic bench, every code and offsets 0.1, 0.5 and 0.9 of a step above it
     - After trim at most 0.86 mV at the four corners and 3.75 mV over 20 mismatch samples.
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
     - A start-up run takes 148 s on average and 166 s at most on the extracted core, and the sim run 332 s; the whole CI took 14 min 43 s on 8 cores.
   * - S1
     - rst_n may be released as the supply ramp ends, and with eight wait cycles the top bits are decided while the bias may still be settling.
     - can end outside the offset limit
     - 24 wait cycles (46 cycles to cal_done against 48); rst_n is released no earlier than vdd reaching 1.08 V. The double feedback is held for the first eight wait cycles.
     - project row first_strobe_after_settle; startup bench at every corner
     - First strobe 1400 ns after the ramp, bias settled by 452 ns.
   * - R11
     - No noise margin at ss_hot once the gate stack, the load bias floor and a real Cin and Rg2 are counted: F-1 grows to about 1.6 there.
     - blocks noise_figure at ss_hot
     - F-1 budget of 1.3 at tt and 1.6 at ss_hot on the schematic; Cin 10 pF with Rg2 2.6 kohm counted; the bit settling is met by a matching lead on the CS replica gate instead of a smaller Rg2.
     - noise bench at ss_hot with the real bias block, shares printed; bias_loop bench MSB settling
     - F-1 1.30 at ss_hot on the schematic (3.62 dB, ``signoff sim`` with ``--schematic``), 1.33 extracted (3.67 dB), Rg2 share 0.02; MSB settling 80 to 92 ns against 150 ns.
   * - R12
     - The half unit moves the residual the wrong way if it joins the replica at cal_done; the comparator's share of the offset budget is 6 mV, not 4.5 mV.
     - blocks offset_after_trim at the high-resistance corner
     - The units enter the CS replica as the complement of the code, and the half unit sits in the replica during the search and is dumped at cal_done, so outn rises by half a step.
     - startup offset_after_mv at every corner and over 20 mismatch samples; comparator bench sigma
     - After trim 0.48 to 0.86 mV at the four corners against half a step of 1.1 to 1.3 mV; comparator sigma 1.50 mV.
   * - R13
     - CG gate stack at ss_cold: rfin near 0.46 V puts vb_cg near 1.02 V and the PMOS feed out of saturation.
     - breaks op_feed_margin
     - 280 ohm sink and a narrower M1, so V(rfin) is 0.31 V and vb_cg about 0.87 V at ss_cold; the feed runs in weak inversion.
     - op bench at every corner, row op_feed_margin
     - Feed Vsd - Vsdsat 0.059 V at ss_cold, 0.064 V at ss_hot.
   * - R14
     - Load gate bias near ground: a mirror sink cannot hold a replica gate near 0.1 V at ss_cold.
     - breaks the k limit at ss_cold
     - Each load gate comes from an amplifier whose output stage is a PMOS source over a triode NMOS pull-down, inside a replica loop; its stability is shown by the bias_loop bench.
     - op bench (vb3, vb4, the output devices' margins, k with and without the rppd); bias_loop bench (phase margin, loop gain)
     - vb4 0.080 V and vb3 0.16 V at ss_cold, with each PMOS output at least 0.76 V above its Vsdsat at every corner; phase margin 65 to 75 degrees and DC loop gain at least 24.9 dB at every corner.
   * - R15
     - A strong input burst after calibration starts the relaxation oscillation of the cross-coupled loads at the slow corners.
     - the receiver goes deaf until reset
     - rppd across each load, so k with it is 0.27 to 0.36; bias reference fast enough to recover from a supply step.
     - overload bench: bursts from -30 to 0 dBm at 0.4 and 0.9 GHz and 5 % supply steps, at every corner; rows overload_recovery and no_limit_cycle
     - Recovery 129 to 187 ns against 200 ns, no limit cycle at any corner, offset shift at most 0.03 mV.
