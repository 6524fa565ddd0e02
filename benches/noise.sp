noise: noise figure at 900 MHz at mid code, and the share of each device
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/lna_top.spice
.param vdd=1.2

vdd vdd 0 {vdd}
iref vdd iref 50u
xlna vdd 0 rfin outp outn iref 0 clk_cmp cmp vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 lna_analog
rclk clk_cmp 0 100

* the port resistor is noiseless, and the post script adds its noise at 290 K, because ngspice 45
* puts a resistor given temp=16.85 at 317 K and one without it at the corner temperature
vsrc src 0 dc 0 ac 1
rs src in 50 noisy=0
cblock in rfin 100p

xcl1 outp 0 cap_cmim w=11.55u l=11.55u
xcl2 outn 0 cap_cmim w=11.55u l=11.55u

* klu gives wrong .noise results
.option num_threads=1 sparse

.control
* 300 MHz to 1.5 GHz in 50 MHz steps, for the datasheet curve; 900 MHz is a grid point
ac lin 25 300e6 1500e6
set wr_vecnames
set wr_singlescale
wrdata noise_gain.dat v(src) v(outp) v(outn)
noise v(outp,outn) vsrc lin 25 300e6 1500e6
setplot noise1
wrdata noise.dat onoise_spectrum

* one point, so that print writes every source's density as name = value
noise v(outp,outn) vsrc lin 1 900e6 900e6 1
setplot noise3
print all > noise_shares.txt
.endc
.end
