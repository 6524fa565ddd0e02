* diffusion on every device: ad=as=w*0.29u, pd=ps=2*(w+0.29u)

.subckt balance_comparator vdd vss inp inn clk cmp

* input filters
Xrp inp fp vss rppd w=0.5u l=52u b=0 ; 26 kohm, 26 ns with the cap
Xrn inn fn vss rppd w=0.5u l=52u b=0
Xcp fp vss cap_cmim w=26u l=26u ; 1 pf, over 40 db at 900 mhz
Xcn fn vss cap_cmim w=26u l=26u
Xwfp fp vss cparasitic c=5f
Xwfn fn vss cparasitic c=5f

* clock buffer
Xck1 clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; light load on clk
Xck2 clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xck3 clki clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; drives tail and four resets
Xck4 clki clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Xwclkb clkb vss cparasitic c=2f
Xwclki clki vss cparasitic c=5f

* strongarm latch
Xtail tail clki vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; weak, keeps the pair near threshold
Xinp dp fp tail vss sg13_lv_nmos w=12u l=1u ng=4 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; 12 um2 for offset
Xinn dn fn tail vss sg13_lv_nmos w=12u l=1u ng=4 ad=3.48p as=3.48p pd=24.58u ps=24.58u
Xlnp outp outn dp vss sg13_lv_nmos w=6u l=1u ng=2 ad=1.74p as=1.74p pd=12.58u ps=12.58u ; 6 um2, second offset source
Xlnn outn outp dn vss sg13_lv_nmos w=6u l=1u ng=2 ad=1.74p as=1.74p pd=12.58u ps=12.58u
Xlpp outp outn vdd vdd sg13_lv_pmos w=3u l=0.5u ng=2 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; late in the decision, small share of offset
Xlpn outn outp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=2 ad=0.87p as=0.87p pd=6.58u ps=6.58u
Xrsp outp clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; precharge well inside the 25 ns reset
Xrsn outn clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xrdp dp clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xrdn dn clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xwtail tail vss cparasitic c=3f
Xwoutp outp vss cparasitic c=3f
Xwoutn outn vss cparasitic c=3f
Xwdp dp vss cparasitic c=3f
Xwdn dn vss cparasitic c=3f

* the pair integrates on these until the cross-coupled nmos turn on, which halves their share of the offset
Xcdp dp vss cap_cmim w=5.8u l=5.8u ; 50 ff
Xcdn dn vss cap_cmim w=5.8u l=5.8u

* decision detectors
* each output is sensed against the other, so the common-mode dip of a slow decision never sets both sides
Xdpn setp outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; light equal loads
Xdpp setp outp outn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
Xdnn setn outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
Xdnp setn outn outp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
Xisn sb setp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; one nand input
Xisp sb setp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xirn rb setn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
Xirp rb setn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xwsetp setp vss cparasitic c=1f
Xwsetn setn vss cparasitic c=1f
Xwsb sb vss cparasitic c=1f
Xwrb rb vss cparasitic c=1f

* nand set-reset latch, set (cmp high) by sb low
Xsq1 q sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; small, only holds the decision
Xsq2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xsq3 q sb sq vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xsq4 sq qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xsb1 qb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xsb2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xsb3 qb rb sqb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xsb4 sqb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xwq q vss cparasitic c=2f
Xwqb qb vss cparasitic c=2f

* output driver
Xon cmp qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 200 ff in under 1 ns
Xop cmp qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Xwcmp cmp vss cparasitic c=5f

.ends balance_comparator
