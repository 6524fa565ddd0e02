startup: power-up, calibration and a short 900 MHz burst
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param t_ramp=500n t_tone=3.45u t_burst=30n t_stop=3.49u
.include whole.inc
.option num_threads=1

.control
save v(vdd) v(clk) v(rst_n) v(rfin) v(outp) v(outn) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xlna.strobe) v(xlna.cmp) v(xlna.clk_cmp) v(grid) i(vdd)
tran 0.1n 3.49u 0 2n
set wr_vecnames
set wr_singlescale
wrdata startup.dat v(vdd) v(clk) v(rst_n) v(rfin) v(outp) v(outn) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xlna.strobe) v(xlna.cmp) v(xlna.clk_cmp) v(grid) i(vdd)
.endc
.end
