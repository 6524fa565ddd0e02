ac: gain, s11 and bandwidth at mid code
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/lna_top.spice
.param vdd=1.2

vdd vdd 0 {vdd}
iref vdd iref 50u
* code 10000 on the rails, comparator clock held low
xlna vdd 0 rfin outp outn iref 0 clk_cmp cmp vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 lna_analog
rclk clk_cmp 0 100

* 50 ohm port with an off-chip dc block
vsrc src 0 dc 0 ac 1
rs src in 50
cblock in rfin 100p

* mixer loads
xcl1 outp 0 cap_cmim w=11.55u l=11.55u
xcl2 outn 0 cap_cmim w=11.55u l=11.55u
.option num_threads=1

.control
ac dec 40 1e8 1e10
set wr_vecnames
set wr_singlescale
wrdata ac.dat v(src) v(in) v(rfin) v(outp) v(outn)
.endc
.end
