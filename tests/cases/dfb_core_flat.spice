* dfb_core in the shape of a flat extracted netlist: devices renamed and split into fingers, wire
* capacitors between nets, and g4 in two pieces joined by wire resistance; written by hand for the
* netlist surgery tests
.subckt dfb_core vdd vss rfin outp outn vb_cg vb_cs vb_casc vb3 vb4 dfb_hold
X0 outp vb_cg rfin vss sg13_lv_nmos w=180u l=0.13u ng=36 ad=34.2p as=34.2p pd=193.7u ps=193.7u
X1 rfin vb_cg outp vss sg13_lv_nmos w=180u l=0.13u ng=36 ad=34.2p as=34.2p pd=193.7u ps=193.7u
X2 rfin vss vss rppd w=9.5u l=11u b=0
X3 d2 g2 vss vss sg13_lv_nmos w=300u l=0.15u ng=60 ad=57p as=57p pd=322.8u ps=322.8u
X4 vss g2 d2 vss sg13_lv_nmos w=300u l=0.15u ng=60 ad=57p as=57p pd=322.8u ps=322.8u
X5 outn vb_casc d2 vss sg13_lv_nmos w=250u l=0.13u ng=50 ad=47.5p as=47.5p pd=269u ps=269u
X6 rfin g2 cap_cmim w=81.6u l=81.6u
X7 vb_cs g2 vss rppd w=2u l=19.5u b=0
X8 vdd outp vss rppd w=1.5u l=2u b=0
X9 outp g3 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u
X10 vdd g3 outp vdd sg13_lv_pmos w=4u l=0.2u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u
X11 vdd outn vss rppd w=8.82u
+ l=2u b=0
X12 outn g4 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=3
+ ad=2.85p as=2.85p pd=16.14u ps=16.14u
X13 vdd g4__1 outn vdd sg13_lv_pmos w=15u l=0.13u ng=3 ad=2.85p as=2.85p pd=16.14u ps=16.14u
X14 outn g3 cap_cmim w=26u l=26u
X15 vb3 g3 vss rppd w=0.5u l=40u b=0
X16 outp g4__1 cap_cmim w=26u l=26u
X17 vb4 g4 vss rppd w=0.5u l=40u b=0
X18 g3 dfb_hold vb3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u
X19 vb4 dfb_hold g4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u
X20 outn vss cap_cmim w=16.3u l=16.3u
X21 vb_cg vss cap_cmim w=52u l=52u
X22 vb_casc vss cap_cmim w=30u l=30u
Rw0 g4 g4__1 4.1
Cw0 g3 outn 1.3e-15
Cw1 g3 outp 0.7e-15
Cw2 g3 vss 6.2e-15
Cw3 g4 vdd 2.4e-15
Cw4 g4__1 vss 5.1e-15
Cw5 g4__1 outp 0.9e-15
Cw6 g2 rfin 3.3e-15
Cw7 outp outn 0.4e-15
Cw8 d2 vss 18e-15
.ends dfb_core
