noise: noise figure at 900 MHz at mid code
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/lna_top.spice
.param vdd=1.2

vdd vdd 0 {vdd}
iref vdd iref 50u
xlna vdd 0 rfin outp outn iref 0 clk_cmp cmp vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 lna_analog
rclk clk_cmp 0 100

* the port resistor stays at 290 K at every corner, so nf keeps its standard definition
vsrc src 0 dc 0 ac 1
rs src in 50 temp=16.85
cblock in rfin 100p

xcl1 outp 0 cap_cmim w=11.55u l=11.55u
xcl2 outn 0 cap_cmim w=11.55u l=11.55u
.option num_threads=1

.control
ac lin 3 800e6 1000e6
set wr_vecnames
set wr_singlescale
wrdata noise_gain.dat v(src) v(outp) v(outn)
noise v(outp,outn) vsrc lin 3 800e6 1000e6 1
print all > noise_shares.txt
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
