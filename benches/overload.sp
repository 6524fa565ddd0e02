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

* step clamp: a 1 V sine at twice the burst frequency on an rc node of its own, during each burst only;
* its truncation error keeps the step near 100 ps (400 MHz) and 45 ps (900 MHz) there, and a second source
* in antiphase ends it after a whole number of periods
vg1 grid g1 sin(0 1 800meg {t_b1} 0 0)
vg1e g1 g2 sin(0 1 800meg {t_b1+t_burst} 0 180)
vg2 g2 g3 sin(0 1 800meg {t_b2} 0 0)
vg2e g3 g4 sin(0 1 800meg {t_b2+t_burst} 0 180)
vg3 g4 g5 sin(0 1 800meg {t_b3} 0 0)
vg3e g5 g6 sin(0 1 800meg {t_b3+t_burst} 0 180)
vg4 g6 g7 sin(0 1 800meg {t_b4} 0 0)
vg4e g7 g8 sin(0 1 800meg {t_b4+t_burst} 0 180)
vg5 g8 g9 sin(0 1 1.8g {t_b5} 0 0)
vg5e g9 g10 sin(0 1 1.8g {t_b5+t_burst} 0 180)
vg6 g10 g11 sin(0 1 1.8g {t_b6} 0 0)
vg6e g11 g12 sin(0 1 1.8g {t_b6+t_burst} 0 180)
vg7 g12 g13 sin(0 1 1.8g {t_b7} 0 0)
vg7e g13 g14 sin(0 1 1.8g {t_b7+t_burst} 0 180)
vg8 g14 g15 sin(0 1 1.8g {t_b8} 0 0)
vg8e g15 0 sin(0 1 1.8g {t_b8+t_burst} 0 180)
rgrid grid grid_rc 1k
xcgrid grid_rc 0 cap_cmim w=8.16u l=8.16u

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
