* double-feedback cg-cs balun core
.subckt dfb_core vdd vss rfin outp outn vb_cg vb_cs vb_load dfb_hold

* junction areas: ad = as = 0.19u*w, pd = ps = w + 0.38u*ng

* cg stage
* 48 fingers of 5u: gm1 + gmb1 near 35 mS at 2.5 mA, gm/id near 14, source at 0.39 V
xm1 outp vb_cg rfin vss sg13_lv_nmos w=240u l=0.13u ng=48 ad=45.6p as=45.6p pd=258.2u ps=258.2u
* cg sink: rppd, 146 ohm, is quieter than a mos sink at this headroom (f - 1 contribution rs/r5 near 0.34)
xr5 rfin vss vss rppd w=20u l=11u b=0

* cs stage
* 90 fingers of 5u at l=0.15u: gm2 near 53 mS at 3.9 mA, gds2 near a sixth of gds4 for a low supply slope
xm2 outn g2 vss vss sg13_lv_nmos w=450u l=0.15u ng=90 ad=85.5p as=85.5p pd=484.2u ps=484.2u
* cin and rg2: 4 pF against the 1.9 pF of the m2 gate, so the gate sees 0.7 of rfin; 10 kohm for a 60 ns settling constant
xcin rfin g2 cap_cmim w=52u l=52u
xrg2 vb_cs g2 vss rppd w=0.5u l=20u b=0

* triode loads, fingers of 1.875u so that the bias replica is one finger
* m3 with vsd near 0.22 V and gm/gds near 0.5 at tt
xm3 outp g3 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=16 ad=5.7p as=5.7p pd=36.08u ps=36.08u
* m4 wider by i(m4)/i(m3) at mid code
xm4 outn g4 vdd vdd sg13_lv_pmos w=46.875u l=0.13u ng=25 ad=8.906p as=8.906p pd=56.38u ps=56.38u

* cross coupling: cc3 from outn to m3 gate, cc4 from outp to m4 gate, 1 pF against about 0.1 pF of gate
xcc3 outn g3 cap_cmim w=26u l=26u
xrb3 vb_load g3 vss rppd w=0.5u l=40u b=0
xcc4 outp g4 cap_cmim w=26u l=26u
xrb4 vb_load g4 vss rppd w=0.5u l=40u b=0

* while dfb_hold is high the load gates sit at vb_load, so the supply ramp cannot start the
* relaxation oscillation that the capacitively cross-coupled loads allow; 4u passes 1 pF in 0.5 ns
xs3 g3 dfb_hold vb_load vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u
xs4 g4 dfb_hold vb_load vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u

* cg gate decoupling, 4 pF
xcdec vb_cg vss cap_cmim w=52u l=52u

* estimated wire loads, with the mim bottom plates on g2, g3 and g4
xw1 outp vss cparasitic c=15f
xw2 outn vss cparasitic c=15f
xw3 rfin vss cparasitic c=20f
xw4 g2 vss cparasitic c=80f
xw5 g3 vss cparasitic c=25f
xw6 g4 vss cparasitic c=25f
.ends dfb_core
