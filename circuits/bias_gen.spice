* replica bias for the dfb core and the trim dac
.subckt bias_gen vdd vss iref vb_cg vb_cs vb_casc vb3 vb4 vb_dac trim_in

* junction areas: ad = as = 0.19u*w, pd = ps = w + 0.38u*ng

* branch currents at tt, 598.7 uA from vdd with iref
*   iref reference leg (mn0)           50 uA
*   cs feed reference (mn1, mp0)       20 uA
*   weak-inversion reference (mn2)     20 uA
*   cg feed (mpcg)                     46 uA
*   cascode gate (mpcc 5, xrv 9.5)   14.5 uA
*   cs replica feed (mpcs)            266 uA
*   load reference (mn3, mn6, mpv0)  26.8 uA
*   m3 replica (xm1l0)                 45 uA
*   m4 replica (mn4)                   76 uA
*   load-gate amplifiers, each         12 uA
*   dac diode (mn5)                  10.5 uA

* nmos reference: the drop on rbn sets the cascode gate, and each cascode width then splits its own
* leg between the mirror device, whose vds is least at ss_hot_bcs, and the cascode, whose headroom is
* least at ss_hot. Vds(mn0) + vds(mnc0) = vgs(mn0) in this leg, less than both vdsat plus 60 mV at
* ff_hot_low, so 130u favours mn0 there. A narrower mn0 would enlarge that sum but raise the vdsat of
* every device on vng by about 100 mV at 2/5 width, past the headroom of mnc1, mnc5 and the tails
xrbn iref vng vss rppd w=0.5u l=4.29u b=0
xmnc0 vng iref an0 vss sg13_lv_nmos w=130u l=0.5u ng=26 ad=24.7p as=24.7p pd=139.88u ps=139.88u
xmn0 an0 vng vss vss sg13_lv_nmos w=25u l=4u ng=10 ad=4.75p as=4.75p pd=28.8u ps=28.8u

* pmos reference for the cs feed, 20 uA
xmn1 an1 vng vss vss sg13_lv_nmos w=10u l=4u ng=4 ad=1.9p as=1.9p pd=11.52u ps=11.52u
xmnc1 vpc iref an1 vss sg13_lv_nmos w=56u l=0.5u ng=11 ad=10.64p as=10.64p pd=60.18u ps=60.18u
xrbp vp vpc vss rppd w=0.5u l=13.0u b=0
* at the density of mpccs, so that mpcs sits at the vds of mp0; its low vsg gives mp0 its margin at
* the bcs corners, where a longer rbp would take the same millivolts from mnc1 at ss_hot
xmpc0 vp vpc bp0 vdd sg13_lv_pmos w=162.5u l=0.5u ng=32 ad=30.875p as=30.875p pd=174.66u ps=174.66u
xmp0 bp0 vp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=7.6p pd=43.04u ps=43.04u

* weak-inversion pmos reference, 20 uA, for the cg feed and the cascode-gate feed; they keep only
* 59 mV and 43 mV over vdsat at ss_cold, so they cannot be cascoded. At 5 uA its gate line took over
* 100 ns to settle after a supply step, and the feeds moved vb_cg and vb_casc with it
xmn2 an2 vng vss vss sg13_lv_nmos w=10u l=4u ng=4 ad=1.9p as=1.9p pd=11.52u ps=11.52u
xmnc2 vpw iref an2 vss sg13_lv_nmos w=64u l=0.5u ng=13 ad=12.16p as=12.16p pd=68.94u ps=68.94u
xmpw0 vpw vpw vdd vdd sg13_lv_pmos w=100u l=2u ng=20 ad=19p as=19p pd=107.6u ps=107.6u

* cg gate: 1/24 replica of m1, one 7.5u finger, over 24 times r5
xmpcg vb_cg vpw vdd vdd sg13_lv_pmos w=229.2u l=2u ng=46 ad=43.55p as=43.55p pd=246.7u ps=246.7u
xm1r vb_cg vb_cg s1r vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=1.425p as=1.425p pd=7.88u ps=7.88u
xr5ra s1r s1ra vss rppd w=0.875u l=11u b=0
xr5rb s1ra vss vss rppd w=0.875u l=11u b=0

* cascode gate: diode over an rppd drop. Two thirds of the drop current come from vdd through xrv,
* so that share of the drop is set by the ratio xrc/xrv and not by the rppd corner. The drop rises
* with vdd, which only the 1.32 V corners see, where mpcc has headroom to spare
xmpcc vb_casc vpw vdd vdd sg13_lv_pmos w=25u l=2u ng=5 ad=4.75p as=4.75p pd=26.9u ps=26.9u
* 10 uA/um as before; 0.3u long gave the best split between mpcc at ss_hot and m2 at ff_hot_low
xmcb vb_casc vb_casc cb vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.095p as=0.095p pd=0.88u ps=0.88u
xrv vdd cb vss rppd w=0.5u l=176u b=0
xrc cb vss vss rppd w=0.5u l=48u b=0

* cs gate: 1/20 replica of m2 with its cascode, fed 265 uA plus the trim dac; the replicas are
* single-finger instances because the kit draws one length error for each instance. mpccs at twice its
* old width gives mpcs its vds at the bcs corners, and mpcs is 0.36 % narrower to hold 265 uA there
xmpcs bcs vp vdd vdd sg13_lv_pmos w=528.8u l=1u ng=108 ad=100.472p as=100.472p pd=569.84u ps=569.84u
xmpccs trim_in vpc bcs vdd sg13_lv_pmos w=2160u l=0.5u ng=432 ad=410.4p as=410.4p pd=2324.16u ps=2324.16u
xm2cr0 trim_in vb_casc d2r vss sg13_lv_nmos w=6.25u l=0.13u ng=1 ad=1.188p as=1.188p pd=6.63u ps=6.63u
xm2cr1 trim_in vb_casc d2r vss sg13_lv_nmos w=6.25u l=0.13u ng=1 ad=1.188p as=1.188p pd=6.63u ps=6.63u
xm2r0 d2r vgr vss vss sg13_lv_nmos w=5u l=0.15u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xm2r1 d2r vgr vss vss sg13_lv_nmos w=5u l=0.15u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xm2r2 d2r vgr vss vss sg13_lv_nmos w=5u l=0.15u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xm2r3 d2r vgr vss vss sg13_lv_nmos w=5u l=0.15u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xm2r4 d2r vgr vss vss sg13_lv_nmos w=5u l=0.15u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xm2r5 d2r vgr vss vss sg13_lv_nmos w=5u l=0.15u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u
* the replica gate lags trim_in by rgr cgr, which matches rg2 with cin and the gate of m2, so a dac
* step overshoots on vb_cs and g2 settles in about 50 ns instead of 4 rg2 cin
xrgr trim_in vgr vss rppd w=0.5u l=57.1u b=0
xcgr vgr vss cap_cmim w=25.8u l=25.8u
xrcs trim_in vb_cs vss rppd w=8u l=0.5u b=0

* load reference: vdd less about 0.31 V at typical. The drop is the sink of mn3 over rref||rdiv,
* which follows the rppd corner, plus 0.39 of the vsg of mpref, which does not, less the injection
* of mpv1 over rref||rdiv, which rises with vdd. mpref sits near its zero-tc point and its share rises
* with the pmos threshold, so the drop is largest at ss, where the loads need it for their gate level
* (vb4 at 0.137 V at ss_cold, 0.116 V in the worst of 8 mismatch samples), and smallest at ff, where
* the boost costs bandwidth. The injection takes about 19 mV more off the drop at 1.32 V than at
* 1.08 V, where the bandwidth binds at the high-rppd corners and the gate floor at the low supply.
* At 0.30 V at ss_cold the loads carried so much that vb4 sat at 0.08 V, where the amplifier output
* stage had lost its gain
* 5.7 uA sink; 2.79u rather than 2.5u holds the typical drop with the injection
xmn3 an3 vng vss vss sg13_lv_nmos w=2.794u l=4u ng=1 ad=0.5309p as=0.5309p pd=3.174u ps=3.174u
xmnc3 vref iref an3 vss sg13_lv_nmos w=16u l=0.5u ng=3 ad=3.04p as=3.04p pd=17.14u ps=17.14u
* injection: 1.5 uA through a long rppd under a pmos diode, (vdd - vsg)/rt, and 2.75 uA of it into
* vref at tt; l = 4u for a low vsg spread, w = 0.5u and 450 um of rppd to keep the leg small
xmpv0 vpv vpv vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.095p as=0.095p pd=0.88u ps=0.88u
xrt vpv vss vss rppd w=0.5u l=450u b=0
xmpv1 vref vpv vdd vdd sg13_lv_pmos w=1.075u l=4u ng=1 ad=0.204p as=0.204p pd=1.455u ps=1.455u
xrref vdd vref vss rppd w=0.5u l=53.5u b=0
* 85u rather than 105u: a larger share of vsg lowers the rppd share, which the 1.32 V wcs corners
* (bandwidth) and the 1.32 V bcs corner (NF) pull apart
xrdiv vref dref vss rppd w=0.5u l=85u b=0
* 5u rather than 2u so that dref stays above 0.3 V at ss_hot, where the l = 4u sink needs 0.26 V;
* about 13 uA in it at tt once the divider takes its share
xmpref dref dref vdd vdd sg13_lv_pmos w=5u l=2u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u
* 19.5 uA sink, not cascoded for the same headroom
xmn6 dref vng vss vss sg13_lv_nmos w=9.2u l=4u ng=4 ad=1.748p as=1.748p pd=10.72u ps=10.72u

* m3 replica, 1/24, fed by copies of m1 and r5 on vb_cg, so it carries i1/24 with its drain at the
* level of outp; the r5 copies are 2.7 % long to make up for the single 7.5u finger of the m1 copy, and
* the 0.26u width makes up the narrow-width gain of about 1.12 against 3.5u fingers. They are 0.9 %
* longer still, so the replica carries a little less and outp sits about 2 mV low at code 10000;
* the reach up from code 11111 then keeps 30 mV at ff_hot_low, where it is least
xm3r r3 vb3 vdd vdd sg13_lv_pmos w=0.26u l=0.2u ng=1 ad=0.0494p as=0.0494p pd=0.64u ps=0.64u
xrp3a vdd r3a vss rppd w=0.5u l=2.015u b=0
xrp3b r3a r3b vss rppd w=0.5u l=2.015u b=0
xrp3c r3b r3c vss rppd w=0.5u l=2.015u b=0
xrp3d r3c r3d vss rppd w=0.5u l=2.015u b=0
xrp3e r3d r3e vss rppd w=0.5u l=2.015u b=0
xrp3f r3e r3f vss rppd w=0.5u l=2.015u b=0
xrp3g r3f r3g vss rppd w=0.5u l=2.015u b=0
xrp3h r3g r3 vss rppd w=0.5u l=2.015u b=0
xm1l0 r3 vb_cg s1l vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=1.425p as=1.425p pd=7.88u ps=7.88u
xr5la s1l s1la vss rppd w=0.852u l=11.1u b=0
xr5lb s1la vss vss rppd w=0.852u l=11.1u b=0

* m4 replica, 1/80, fed 75.4 uA: i2 at mid code over 80, without the dac, plus 0.5 % so that code
* 10000 sits near zero offset and the reach to 00000 and to 11111 is balanced. Its threshold spread
* moves vb4 by 13 mV rms at ss_cold; a 1/40 replica would not fit the 600 uA of the bias block
xm4r r4 vb4 vdd vdd sg13_lv_pmos w=0.3125u l=0.13u ng=1 ad=0.0594p as=0.0594p pd=0.69u ps=0.69u
xrp4a vdd r4a vss rppd w=0.55125u l=2.02u b=0
xrp4b r4a r4b vss rppd w=0.55125u l=2.02u b=0
xrp4c r4b r4c vss rppd w=0.55125u l=2.02u b=0
xrp4d r4c r4d vss rppd w=0.55125u l=2.02u b=0
xrp4e r4d r4 vss rppd w=0.55125u l=2.02u b=0
xmn4 an4 vng vss vss sg13_lv_nmos w=37.64u l=4u ng=15 ad=7.1516p as=7.1516p pd=43.34u ps=43.34u
xmnc4 r4 iref an4 vss sg13_lv_nmos w=240u l=0.5u ng=48 ad=45.6p as=45.6p pd=258.24u ps=258.24u

* load gate amplifiers
xa3 vdd vss vref r3 vb3 vng iref load_amp
xa4 vdd vss vref r4 vb4 vng iref load_amp

* dac gate: five units as a diode at 10.5 uA, so a unit carries 2.1 uA; mnc5 at 0.27 uA/um keeps mn5
* clear at ss_hot_bcs and itself at ss_hot
xmn5 an5 vng vss vss sg13_lv_nmos w=5.25u l=4u ng=2 ad=0.998p as=0.998p pd=6.01u ps=6.01u
xmnc5 vb_dac iref an5 vss sg13_lv_nmos w=38.4u l=0.5u ng=8 ad=7.296p as=7.296p pd=41.44u ps=41.44u
xmdac vb_dac vb_dac vdd vdd sg13_lv_pmos w=10u l=2u ng=5 ad=1.9p as=1.9p pd=11.9u ps=11.9u

* decoupling
xcd1 vb_cs vss cap_cmim w=20u l=20u
xcd2 vb_dac vdd cap_cmim w=20u l=20u

* estimated wire loads
xw1 vp vss cparasitic c=10f
xw2 vb_cg vss cparasitic c=20f
xw3 vb_cs vss cparasitic c=20f
xw4 vb3 vss cparasitic c=20f
xw5 vb4 vss cparasitic c=20f
xw6 vb_dac vss cparasitic c=20f
xw7 vb_casc vss cparasitic c=20f
xw8 trim_in vss cparasitic c=20f
xw9 r3 vss cparasitic c=10f
xw10 r4 vss cparasitic c=10f
xw11 vref vss cparasitic c=20f
xw12 vgr vss cparasitic c=10f
xw13 vpc vss cparasitic c=10f
xw14 vpw vss cparasitic c=10f
xw15 vng vss cparasitic c=20f
xw16 iref vss cparasitic c=20f
xw17 dref vss cparasitic c=10f
xw18 vpv vss cparasitic c=10f
.ends bias_gen

* load-gate amplifier: nmos pair, then a pmos common-source output over an nmos pull-down gated
* from the reference cascode bias. The pull-down sits in triode by design, so the output stage gain
* follows the output level; vb3 and vb4 are held near 0.24 V and 0.17 V at ss_cold for that reason
.subckt load_amp vdd vss inp inn out vng vnc
xmt at vng vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
* wide pair and tail cascode: the pair inputs sit at vdd less the 0.33 V drop, so the tail needs
* every millivolt at ss_hot
xmtc tail vnc at vss sg13_lv_nmos w=12u l=0.5u ng=2 ad=2.28p as=2.28p pd=12.76u ps=12.76u
xmi1 o1 inp tail vss sg13_lv_nmos w=32u l=2u ng=8 ad=6.08p as=6.08p pd=35.04u ps=35.04u
xmi2 v1 inn tail vss sg13_lv_nmos w=32u l=2u ng=8 ad=6.08p as=6.08p pd=35.04u ps=35.04u
xml1 o1 o1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=3.04p pd=17.52u ps=17.52u
xml2 v1 o1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=3.04p pd=17.52u ps=17.52u
xmo out v1 vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 ad=9.12p as=9.12p pd=51.04u ps=51.04u
xmpd out vnc vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
* miller compensation
xcc v1 vz cap_cmim w=14.1u l=14.1u
xrz vz out vss rppd w=0.5u l=38.7u b=0
xw1 v1 vss cparasitic c=5f
.ends load_amp
