* whole circuit on transistors with its logic: supply ramp, reset release, calibration, 900 MHz tone
.option num_threads=1
.include ../circuits/lna_top.spice

* supply ramp and the 50 uA reference
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
iref vdd iref 50u

* rst_n released as vdd passes 1.08 V, through 1 kohm with a 0.5 ns edge
.param t_release={t_ramp*1.08/vdd}
vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+0.5n} 1.08 {t_ramp} {vdd})
rrst rst_src rst_n 1k

* 20 MHz clock from the end of the ramp, 0.5 ns edges through 100 ohm
vclk clk_src 0 pulse(0 {vdd} {t_ramp} 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100

* -40 dBm tone at 900 MHz from a 50 ohm port with a 100 pF off-chip dc block (emf 6.32 mV peak)
* the second source ends the burst after a whole number of periods
vtone src mid sin(0 6.3246m 900meg {t_tone} 0 0)
vstop mid 0 sin(0 6.3246m 900meg {t_tone+t_burst} 0 180)
rs src in 50
cblock in rfin 100p

* step clamp: a 1 V sine at twice the tone frequency on an rc node of its own, during the burst only;
* its truncation error keeps the step near 45 ps there without the breakpoints of a pulse train
vgrid grid grid_end sin(0 1 1.8g {t_tone} 0 0)
vgrid_end grid_end 0 sin(0 1 1.8g {t_tone+t_burst} 0 180)
rgrid grid grid_rc 1k
xcgrid grid_rc 0 cap_cmim w=8.16u l=8.16u

xlna vdd 0 rfin outp outn iref clk rst_n cal_done trim4 trim3 trim2 trim1 trim0 lna_top

* mixer loads and the loads of the digital outputs
xcl1 outp 0 cap_cmim w=11.55u l=11.55u
xcl2 outn 0 cap_cmim w=11.55u l=11.55u
xcd cal_done 0 cap_cmim w=11.55u l=11.55u
xct4 trim4 0 cap_cmim w=11.55u l=11.55u
xct3 trim3 0 cap_cmim w=11.55u l=11.55u
xct2 trim2 0 cap_cmim w=11.55u l=11.55u
xct1 trim1 0 cap_cmim w=11.55u l=11.55u
xct0 trim0 0 cap_cmim w=11.55u l=11.55u

* record: the burst's step clamp is in the deck, so a 2 ns limit serves the rest
.csparam t_stop={t_stop}
.control
save v(vdd) v(clk) v(rst_n) v(rfin) v(outp) v(outn) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xlna.strobe) v(xlna.cmp) v(xlna.clk_cmp) v(grid) i(vdd)
tran 0.1n $&t_stop 0 2n
set wr_vecnames
set wr_singlescale
wrdata $table v(vdd) v(clk) v(rst_n) v(rfin) v(outp) v(outn) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xlna.strobe) v(xlna.cmp) v(xlna.clk_cmp) v(grid) i(vdd)
.endc
