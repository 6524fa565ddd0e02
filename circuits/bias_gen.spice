* replica bias for the dfb core and the trim dac
.subckt bias_gen vdd vss iref vb_cg vb_cs vb_casc vb3 vb4 vb_dac trim_in

* junction areas: ad = as = 0.19u*w, pd = ps = w + 0.38u*ng

* reference mirror
xmn0 iref iref vss vss sg13_lv_nmos w=35u l=1u ng=7 ad=6.65p as=6.65p pd=37.66u ps=37.66u
xmn1 vp iref vss vss sg13_lv_nmos w=35u l=1u ng=7 ad=6.65p as=6.65p pd=37.66u ps=37.66u
xmp0 vp vp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=7.6p pd=43.04u ps=43.04u

* cg gate: a 1/24 replica of m1 over 24 times r5, fed 45.8 uA
xmp1 vb_cg vp vdd vdd sg13_lv_pmos w=36.6u l=1u ng=8 ad=6.95p as=6.95p pd=39.64u ps=39.64u
xm1r vb_cg vb_cg s1r vss sg13_lv_nmos w=15u l=0.13u ng=3 ad=2.85p as=2.85p pd=16.14u ps=16.14u
xr5r s1r vss vss rppd w=0.5u l=13.9u b=0

* cs gate: a 1/20 replica of m2, fed 271 uA plus the trim dac
xmp2 trim_in vp vdd vdd sg13_lv_pmos w=216.8u l=1u ng=40 ad=41.2p as=41.2p pd=232u ps=232u
xm2r trim_in trim_in vss vss sg13_lv_nmos w=30u l=0.15u ng=6 ad=5.7p as=5.7p pd=32.28u ps=32.28u
xrcs trim_in vb_cs vss rppd w=2u l=2u b=0

* cascode gate
xmp3 vb_casc vp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=3.04p pd=17.52u ps=17.52u
xmc vb_casc vb_casc vss vss sg13_lv_nmos w=0.5u l=3u ng=1 ad=0.095p as=0.095p pd=0.88u ps=0.88u

* load gates, 10 uA into rppd
xmp4 vb3 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=1.52p pd=8.76u ps=8.76u
xr3 vb3 vss vss rppd w=0.5u l=53u b=0
xmp5 vb4 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=1.52p pd=8.76u ps=8.76u
xr4 vb4 vss vss rppd w=0.5u l=66u b=0

* dac gate: a 56u/2u pmos diode at 50 uA, so a 2u/2u unit carries 1.8 uA
xmn3 vb_dac iref vss vss sg13_lv_nmos w=35u l=1u ng=7 ad=6.65p as=6.65p pd=37.66u ps=37.66u
xmpd vb_dac vb_dac vdd vdd sg13_lv_pmos w=56u l=2u ng=14 ad=10.64p as=10.64p pd=61.32u ps=61.32u

* decoupling
xcd1 vb_cs vss cap_cmim w=20u l=20u
xcd2 vb3 vdd cap_cmim w=20u l=20u
xcd3 vb_dac vdd cap_cmim w=20u l=20u
xcd4 vb4 vdd cap_cmim w=20u l=20u

* estimated wire loads
xw1 vp vss cparasitic c=10f
xw2 vb_cg vss cparasitic c=20f
xw3 vb_cs vss cparasitic c=20f
xw4 vb3 vss cparasitic c=20f
xw5 vb4 vss cparasitic c=20f
xw6 vb_dac vss cparasitic c=20f
xw7 vb_casc vss cparasitic c=20f
.ends bias_gen
