Design review
=============

The plan was reviewed before any design work, by reading it against the specification and working concrete cases through it by hand. The findings R1 to R10 below are those of that review. S1 is a later case found the same way. Each row names the bench or run that now covers the finding and the figure that it gave. Figures are schematic, from the whole ``signoff run signoff/lna.toml`` of this revision, unless the row names another run.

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
     - Triode load noise and the sink noise exceed the plan's noise budget, so NF lands near 4 dB at tt and above 4.5 dB at ss_hot.
     - blocks noise_figure
     - gm1 + gmb1 and gm2 raised (35 mS and 53 mS), rppd sink chosen over a MOS sink. The finding held and was worse than stated, because PSP gives the short triode loads about 3 gds of noise.
     - noise bench, shares of M2, M3, M4, R5, DAC and bias at every corner
     - NF 6.58 dB at tt, 6.64 dB at ss_hot; shares at tt: M3 34 %, M4 16 %, M2 19 %, R5 9 %, DAC 7 %, source 24 %; at ss_hot M3 30 %, M4 14 %. Open, in signoff/pending.
   * - R2
     - The trim range was sized with the RF output resistance, while at DC the loop is open and the outputs sit near 80 ohm, so the range falls short.
     - blocks offset_after_trim
     - Each bit steers its units between outn and outp; the unit is 15 uA.
     - op bench at codes 00000, 10000, 11111 at every corner
     - Reach +45.1 and -39.4 mV at tt, least 26.1 mV (ff_cold, negative side); step 2.7 mV at tt and 5.0 mV at ss_hot, above the 3 mV of the plan.
   * - R3
     - Both loads share vb_load, so balance needs W4/W3 equal to I(M4)/I(M3); otherwise the outputs start 25 to 45 mV apart.
     - blocks offset_after_trim
     - W4/W3 = 1.5625, the current ratio at mid code.
     - op bench I(M4)/I(M3) and the mid-code offset
     - I(M4)/I(M3) 1.579 at tt (1.53 to 1.62 over corners); mid-code offset 3.0 mV at tt, -8.6 mV at ss_cold, 8.7 mV at ff_cold.
   * - R4
     - vb_cg = V(rfin) + Vgs1 leaves no room for a cascoded feed at ss_cold, the sink leaves saturation and the CG current drops.
     - blocks gain, s11, noise, offset at ss_cold
     - One long PMOS feeds the M1 replica; rppd sink at 0.39 V.
     - op bench margins of M1 and of the feed at every corner
     - M1 margin 0.29 V or more at every corner. The feed margin is +60 mV at tt but -41 mV at ss_cold and -61 mV at ss_hot. Open, in signoff/pending.
   * - R5
     - Triode loads near gm/gds = 1 cancel the CG input conductance, S11 fails and rfin can get a right-half-plane pole.
     - blocks s11, stability
     - Loads biased from a triode replica referenced to vdd.
     - loop bench (min_input_conductance_ms), op bench gm/gds, make size
     - Least input conductance 6.9 mS (ss_hot) and loop gain 0.63 at most, both met. gm/gds is 0.47 to 0.49 at tt and 1.15 at ss_hot, where S11 is -6.5 dB. Open, in signoff/pending.
   * - R6
     - The CG current is fixed, so outp follows vdd while outn follows it only by gds4/(gds2 + gds4); the offset moves with the supply.
     - blocks offset_after_trim at ss and ff
     - Load gates referenced to vdd, CS bias from a replica, gds2 about a sixth of gds4.
     - op bench mid-code offset, startup offset_before_mv at every corner
     - Offset at code 10000 before trim 4.4 mV (tt), 6.4 mV (ss_cold), 4.2 mV (ss_hot), 9.9 mV (ff_cold); after trim at most 1.6 mV.
   * - R7
     - Gain times bandwidth is about 2 gm1/(2 pi C), with 450 to 520 fF a side, so a high gain at the slow corner leaves too little bandwidth.
     - blocks bandwidth at ss
     - Gain kept moderate; the ac bench prints gain beside bandwidth.
     - ac bench at every corner
     - 17.4 dB and 1.74 GHz at tt, 22.0 dB and 0.62 GHz at ss_hot. Open at the slow corners, in signoff/pending.
   * - R8
     - The search keeps a bit while outp is above outn, so it truncates and the residual lies between 0 and one step.
     - degrades offset margin
     - A permanent half unit into outn. Simulation showed that a constant shift cannot centre a truncating search, so the half unit is now steered by cal_done, into outp during the search and into outn after it.
     - startup bench offset_after_mv; Icarus self-check, every target code
     - After trim 0.25 mV at tt against a half step of 1.36 mV, 1.6 mV at ss_hot against 2.5 mV; 4.7 mV at most over 20 mismatch samples, comparator offset included.
   * - R9
     - With the latch clocked from clk and both signals through bridges, the logic reads the decision of the previous edge.
     - breaks calibration if missed
     - The comparator is clocked by clk AND strobe, strobe moves on falling edges only, and the decision is read at the next rising edge; bridge delays are set explicitly.
     - startup bench waveform (doc/startup_tt.png); Icarus self-check of strobe timing and of a latch-clocked balance model
     - Code 17 at tt from five strobes; the self-check passes 652 checks.
   * - R10
     - A global step limit fine enough for the 900 MHz burst would make the start-up record too slow for CI.
     - breaks the CI time
     - Breakpoints every 46.3 ps during the burst only, 2 ns maximum step elsewhere.
     - run times of the whole sign-off run
     - startup 77 to 95 s a run, sim 248 s, comparator 31 s a sample, op 8 s, ac, noise and loop under 3 s; the spec check took 498 s on 8 cores.
   * - S1
     - rst_n may be released as the supply ramp ends, and with eight wait cycles the top bits are decided while the bias may still be settling (the settle row allows 1000 ns), and the search never repeats.
     - can end outside the offset limit
     - 24 wait cycles (46 cycles to cal_done against 48); rst_n is released no earlier than vdd reaching 1.08 V, and the startup bench releases it there. The double feedback is held for the first eight wait cycles.
     - project row first_strobe_after_settle; startup bench at every corner
     - First strobe 1400 ns after the ramp at every corner, bias settled by 475 ns at worst (ss_cold). With an 8-cycle build, run once by hand at tt, the first strobe came 0.60 us after the ramp and the search still ended on the same code.
