* double-feedback cg-cs balun core
.subckt dfb_core vdd vss rfin outp outn vb_cg vb_cs vb_casc vb3 vb4 dfb_hold

* junction areas: ad = as = 0.19u*w, pd = ps = w + 0.38u*ng

* cg stage
* 36 fingers of 5u at 1.1 mA: gm1 + gmb1 near 20 mS; a wider m1 loads outp and rfin with more
* drain and wiring capacitance than its gm is worth
xm1 outp vb_cg rfin vss sg13_lv_nmos w=180u l=0.13u ng=36 ad=34.2p as=34.2p pd=193.7u ps=193.7u
* cg sink, 280 ohm: v(rfin) near 0.30 V at ss_cold, so vb_cg stays under 0.94 V and its feed keeps its headroom
xr5 rfin vss vss rppd w=10.5u l=11u b=0

* cs stage, cascoded so that the miller capacitance of m2 leaves the input
* 120 fingers of 5u at 6 mA, gm2 near 78 mS
xm2 d2 g2 vss vss sg13_lv_nmos w=600u l=0.15u ng=120 ad=114p as=114p pd=645.6u ps=645.6u
xm2c outn vb_casc d2 vss sg13_lv_nmos w=250u l=0.13u ng=50 ad=47.5p as=47.5p pd=269u ps=269u
* 10 pF against about 1.2 pF of gate, so g2 sees 0.9 of rfin; 2.6 kohm gives about 30 ns with it
xcin rfin g2 cap_cmim w=81.6u l=81.6u
xrg2 vb_cs g2 vss rppd w=2u l=19.5u b=0

* loads: the rppd carries most of the dc current and sets the output conductance,
* the triode pmos beside it supplies the feedback transconductance
* outp: 390 ohm with m3 near 0.33 mA; m3 at 7u rather than 8u holds the bandwidth at 1.2 GHz
* with ff mos and high rppd and cap at 1.32 V, -20 C, where the boost is largest
xrp3 vdd outp vss rppd w=1.5u l=2u b=0
xm3 outp g3 vdd vdd sg13_lv_pmos w=7u l=0.2u ng=2 ad=1.33p as=1.33p pd=7.76u ps=7.76u
* outn: 68 ohm with m4 near 1.5 mA
xrp4 vdd outn vss rppd w=8.82u l=2u b=0
xm4 outn g4 vdd vdd sg13_lv_pmos w=25u l=0.13u ng=5 ad=4.75p as=4.75p pd=26.9u ps=26.9u

* cross coupling, 1 pF each; 21 kohm gate bias keeps the high-pass corner near 8 MHz
xcc3 outn g3 cap_cmim w=26u l=26u
xrb3 vb3 g3 vss rppd w=0.5u l=40u b=0
xcc4 outp g4 cap_cmim w=26u l=26u
xrb4 vb4 g4 vss rppd w=0.5u l=40u b=0

* while dfb_hold is high the load gates sit at their bias, so the supply ramp cannot start the
* relaxation oscillation that the capacitively cross-coupled loads allow; 4u passes 1 pF in 0.5 ns
xs3 g3 dfb_hold vb3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u
xs4 g4 dfb_hold vb4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u

* outn pole brought down towards the outp pole, 0.4 pF, for antiphase outputs
xcn outn vss cap_cmim w=16.3u l=16.3u

* gate decoupling of m1 and the cascode
xcdec vb_cg vss cap_cmim w=52u l=52u
xcdc vb_casc vss cap_cmim w=30u l=30u

.ends dfb_core
