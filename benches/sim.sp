sim: power-up, calibration and 200 ns of a -40 dBm 900 MHz tone
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param t_ramp=500n t_tone=3.0u t_burst=200n t_stop=3.21u
.include whole.inc
.option num_threads=1

.control
save v(vdd) v(clk) v(rst_n) v(rfin) v(outp) v(outn) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xlna.strobe) v(xlna.cmp) v(xlna.clk_cmp) v(grid) i(vdd)
tran 0.1n 3.21u 0 2n
set wr_vecnames
set wr_singlescale
wrdata sim.dat v(vdd) v(clk) v(rst_n) v(rfin) v(outp) v(outn) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xlna.strobe) v(xlna.cmp) v(xlna.clk_cmp) v(grid) i(vdd)
.endc
.end
