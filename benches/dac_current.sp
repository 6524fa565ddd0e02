dac_current: trim dac current into a diode load at the ends of the code
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/trim_dac.spice
.option num_threads=1
.param vdd=1.2

vdd vdd 0 {vdd}

* dac gate as in bias_gen: the 10u/2u diode of five units at 10.5 uA
xmdac vb_dac vb_dac vdd vdd sg13_lv_pmos w=10u l=2u ng=5 ad=1.9p as=1.9p pd=11.9u ps=11.9u
iref vb_dac 0 10.5u

* code 00000 and code 11111, half unit dumped in both
xfull vdd 0 vb_dac 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 out_full trim_dac
xzero vdd 0 vb_dac vdd vdd vdd vdd vdd 0 0 0 0 0 vdd 0 out_zero trim_dac

* diode loads as the cs replica in the bias block, each behind a 0 V sense source
vsense_full out_full load_full 0
xload_full load_full load_full 0 0 sg13_lv_nmos w=30u l=0.15u ng=6 ad=5.7p as=5.7p pd=32.28u ps=32.28u
vsense_zero out_zero load_zero 0
xload_zero load_zero load_zero 0 0 sg13_lv_nmos w=30u l=0.15u ng=6 ad=5.7p as=5.7p pd=32.28u ps=32.28u

.control
op
let full_ua = i(vsense_full)*1e6
let zero_ua = i(vsense_zero)*1e6
let unit_ua = full_ua/31
let load_v = v(load_full)
print full_ua zero_ua unit_ua load_v
.endc
.end
