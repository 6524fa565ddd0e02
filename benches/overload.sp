overload: input bursts and supply steps at mid code, with the double feedback released
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/lna_top.spice
.param vdd=1.2

* burst slots from 2 us: 20 ns of tone, then 400 ns of quiet
.param t_first=2u t_burst=20n t_slot=420n
.param t_b1={t_first} t_b2={t_first+t_slot} t_b3={t_first+2*t_slot} t_b4={t_first+3*t_slot}
.param t_b5={t_first+4*t_slot} t_b6={t_first+5*t_slot} t_b7={t_first+6*t_slot} t_b8={t_first+7*t_slot}

* supply steps after the bursts: 1 ns edges, 300 ns held, 400 ns of quiet after the return
.param t_up={t_first+8*t_slot} t_down={t_up+702n} t_stop={t_down+702n}

* supply ramp, then the +5 % and -5 % steps
vdd vdd 0 pwl(0 0 100n {vdd} {t_up} {vdd} {t_up+1n} {1.05*vdd} {t_up+301n} {1.05*vdd} {t_up+302n} {vdd}
+ {t_down} {vdd} {t_down+1n} {0.95*vdd} {t_down+301n} {0.95*vdd} {t_down+302n} {vdd})
iref vdd iref 50u

* double feedback held until the bias has settled, as the calibration logic does
vhold hold_src 0 pwl(0 0 1n {vdd} 1.2u {vdd} 1.2005u 0)
rhold hold_src hold 1k

* code 10000 on the rails, comparator clock held low
xlna vdd 0 rfin outp outn iref hold clk_cmp cmp vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 lna_analog
rclk clk_cmp 0 100

* emf peaks of -30, -20, -10 and 0 dBm available from 50 ohm, at 400 MHz and then at 900 MHz; each
* burst is ended by a second source in antiphase, after a whole number of periods
vb1 src n1 sin(0 20m 400meg {t_b1} 0 0)
vb1e n1 n2 sin(0 20m 400meg {t_b1+t_burst} 0 180)
vb2 n2 n3 sin(0 63.246m 400meg {t_b2} 0 0)
vb2e n3 n4 sin(0 63.246m 400meg {t_b2+t_burst} 0 180)
vb3 n4 n5 sin(0 200m 400meg {t_b3} 0 0)
vb3e n5 n6 sin(0 200m 400meg {t_b3+t_burst} 0 180)
vb4 n6 n7 sin(0 632.46m 400meg {t_b4} 0 0)
vb4e n7 n8 sin(0 632.46m 400meg {t_b4+t_burst} 0 180)
vb5 n8 n9 sin(0 20m 900meg {t_b5} 0 0)
vb5e n9 n10 sin(0 20m 900meg {t_b5+t_burst} 0 180)
vb6 n10 n11 sin(0 63.246m 900meg {t_b6} 0 0)
vb6e n11 n12 sin(0 63.246m 900meg {t_b6+t_burst} 0 180)
vb7 n12 n13 sin(0 200m 900meg {t_b7} 0 0)
vb7e n13 n14 sin(0 200m 900meg {t_b7+t_burst} 0 180)
vb8 n14 n15 sin(0 632.46m 900meg {t_b8} 0 0)
vb8e n15 0 sin(0 632.46m 900meg {t_b8+t_burst} 0 180)
rs src in 50
cblock in rfin 100p

* step clamp: pulses that drive only a resistor put breakpoints 104 ps (400 MHz) and 46.3 ps (900 MHz)
* apart inside the bursts, so each tone has 24 points a period while the quiet time takes long steps
vg1 grid g1 pulse(0 1 {t_b1} 1p 1p 51p 104.2p 192)
vg2 g1 g2 pulse(0 1 {t_b2} 1p 1p 51p 104.2p 192)
vg3 g2 g3 pulse(0 1 {t_b3} 1p 1p 51p 104.2p 192)
vg4 g3 g4 pulse(0 1 {t_b4} 1p 1p 51p 104.2p 192)
vg5 g4 g5 pulse(0 1 {t_b5} 1p 1p 21.1p 46.3p 432)
vg6 g5 g6 pulse(0 1 {t_b6} 1p 1p 21.1p 46.3p 432)
vg7 g6 g7 pulse(0 1 {t_b7} 1p 1p 21.1p 46.3p 432)
vg8 g7 0 pulse(0 1 {t_b8} 1p 1p 21.1p 46.3p 432)
rgrid grid 0 1k

* mixer loads
xcl1 outp 0 cap_cmim w=11.55u l=11.55u
xcl2 outn 0 cap_cmim w=11.55u l=11.55u
.option num_threads=1

.control
save v(vdd) v(src) v(rfin) v(outp) v(outn)
tran 0.1n 6.764u 0 2n
set wr_vecnames
set wr_singlescale
wrdata overload.dat v(vdd) v(src) v(rfin) v(outp) v(outn)
.endc
.end
