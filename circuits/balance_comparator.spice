* diffusion on every device: ad=as=w*0.29u, pd=ps=2*(w+0.29u)

.subckt balance_comparator vdd vss inp inn clk cmp

* input filters
Xrp inp fp vss rppd w=0.5u l=39u b=0 ; 20 kohm, 20 ns with the cap
Xrn inn fn vss rppd w=0.5u l=39u b=0
Xcp fp vss cap_cmim w=26u l=26u ; 1 pF, holds kickback to a fraction of a mV
Xcn fn vss cap_cmim w=26u l=26u
Xwfp fp vss cparasitic c=5f
Xwfn fn vss cparasitic c=5f

* clock buffer
Xck1 clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
Xck2 clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xck3 clki clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; drives tail and four resets
Xck4 clki clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Xwclkb clkb vss cparasitic c=2f
Xwclki clki vss cparasitic c=5f

* strongarm latch
Xtail tail clki vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; fast evaluation
Xinp dp fp tail vss sg13_lv_nmos w=12u l=1u ng=4 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; 12 um2 for offset
Xinn dn fn tail vss sg13_lv_nmos w=12u l=1u ng=4 ad=3.48p as=3.48p pd=24.58u ps=24.58u
Xlnp outp outn dp vss sg13_lv_nmos w=3u l=0.5u ng=2 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; long for matching
Xlnn outn outp dn vss sg13_lv_nmos w=3u l=0.5u ng=2 ad=0.87p as=0.87p pd=6.58u ps=6.58u
Xlpp outp outn vdd vdd sg13_lv_pmos w=3u l=0.5u ng=2 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; long for matching
Xlpn outn outp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=2 ad=0.87p as=0.87p pd=6.58u ps=6.58u
Xrsp outp clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; precharge
Xrsn outn clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xrdp dp clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xrdn dn clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xwtail tail vss cparasitic c=3f
Xwdp dp vss cparasitic c=3f
Xwdn dn vss cparasitic c=3f
Xwoutp outp vss cparasitic c=3f
Xwoutn outn vss cparasitic c=3f

* output buffers
* the latch outputs drive inverters because a nand input loads them by its own state and gives hysteresis
Xbp1 setp outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; light equal loads
Xbp2 setp outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
Xbn1 setn outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
Xbn2 setn outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
Xbp3 sb setp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
Xbp4 sb setp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xbn3 rb setn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
Xbn4 rb setn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xwsetp setp vss cparasitic c=1f
Xwsetn setn vss cparasitic c=1f
Xwsb sb vss cparasitic c=1f
Xwrb rb vss cparasitic c=1f

* set-reset latch, set by outp low (inp above inn)
Xsr1 q sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xsr2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xsr3 q sb sq vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xsr4 sq qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xsr5 qb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xsr6 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xsr7 qb rb sqb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xsr8 sqb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xwq q vss cparasitic c=2f
Xwqb qb vss cparasitic c=2f

* output driver
Xon cmp qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 200 fF in under 1 ns
Xop cmp qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Xwcmp cmp vss cparasitic c=5f

.ends balance_comparator
