* replica bias for the dfb core and the trim dac
.subckt bias_gen vdd vss iref vb_cg vb_cs vb_load vb_dac

* junction areas: ad = as = 0.19u*w, pd = ps = w + 0.38u*ng

* reference mirror, nmos near weak inversion so that the load replica sink needs under 0.1 V
xmn0 iref iref vss vss sg13_lv_nmos w=35u l=1u ng=7 ad=6.65p as=6.65p pd=37.66u ps=37.66u
xmn1 vp iref vss vss sg13_lv_nmos w=35u l=1u ng=7 ad=6.65p as=6.65p pd=37.66u ps=37.66u
xmp0 vp vp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=7.6p pd=43.04u ps=43.04u

* cg gate: one long pmos feeds a 1/24 replica of m1 (two fingers, against mismatch) over 24 times r5
xmp1 vb_cg vp vdd vdd sg13_lv_pmos w=76u l=1u ng=16 ad=14.44p as=14.44p pd=82.08u ps=82.08u
xm1r vb_cg vb_cg s1r vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=1.9p pd=10.76u ps=10.76u
xr5r s1r vss vss rppd w=0.833u l=11u b=0

* cs gate: eight fingers of m2 as a diode, since its mismatch reaches outn through gm2
xmp2 vb_cs vp vdd vdd sg13_lv_pmos w=162u l=1u ng=33 ad=30.78p as=30.78p pd=174.5u ps=174.5u
xm2r vb_cs vb_cs vss vss sg13_lv_nmos w=40u l=0.15u ng=8 ad=7.6p as=7.6p pd=43.04u ps=43.04u

* load gate: one finger of m3 in triode under a pmos level shift, 144 uA
* vsg of m3 is its vsd plus vsg of mld, so the loads keep gm/gds near vsd/vov(mld) over corners
xm3r xl vb_load vdd vdd sg13_lv_pmos w=1.875u l=0.13u ng=1 ad=0.36p as=0.36p pd=2.26u ps=2.26u
xmld vb_load vb_load xl xl sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=0.76p pd=4.76u ps=4.76u
* wide sink for a low vdsat, since vb_load sits near 0.13 V
xmn2 vb_load iref vss vss sg13_lv_nmos w=100.8u l=1u ng=20 ad=19.15p as=19.15p pd=108.4u ps=108.4u

* dac gate: 28u pmos diode at 50 uA, so an 8.4u unit carries 15 uA
xmn3 vb_dac iref vss vss sg13_lv_nmos w=35u l=1u ng=7 ad=6.65p as=6.65p pd=37.66u ps=37.66u
xmpd vb_dac vb_dac vdd vdd sg13_lv_pmos w=28u l=1u ng=7 ad=5.32p as=5.32p pd=30.66u ps=30.66u

* decoupling of the gate lines
xcd1 vb_cs vss cap_cmim w=20u l=20u
xcd2 vb_load vss cap_cmim w=20u l=20u
xcd3 vb_dac vdd cap_cmim w=20u l=20u

* estimated wire loads
xw1 vp vss cparasitic c=10f
xw2 vb_cg vss cparasitic c=20f
xw3 vb_cs vss cparasitic c=20f
xw4 vb_load vss cparasitic c=20f
xw5 vb_dac vss cparasitic c=20f
.ends bias_gen
