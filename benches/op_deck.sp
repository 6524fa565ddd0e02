op: operating point at codes 10000, 00000 and 11111 on one copy, from a transient (run by benches/op.py)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/lna_top.spice
.param vdd=1.2

* supply ramp, then 2 us to settle at code 10000
vdd vdd 0 pwl(0 0 100n {vdd})
iref vdd iref 50u

* double feedback held until the bias has settled, as the calibration logic does
vhold hold_src 0 pwl(0 0 1n {vdd} 800n {vdd} 800.5n 0)
rhold hold_src hold 1k

* one copy, so that every code of a mismatch sample sits on the same die: code 10000 up to 2.11 us,
* 00000 up to 3.11 us, then 11111; each code is read at the end of its hold
vd4 d4 0 pwl(0 0 100n {vdd} 2.11u {vdd} 2.111u 0 3.11u 0 3.111u {vdd})
vd3 d3 0 pwl(0 0 3.11u 0 3.111u {vdd})
vd4b d4_b 0 pwl(0 0 2.11u 0 2.111u {vdd} 3.11u {vdd} 3.111u 0)
vd3b d3_b 0 pwl(0 0 100n {vdd} 3.11u {vdd} 3.111u 0)
xmid vdd 0 rfin outp outn iref hold clk cmp d4 d3 d3 d3 d3 d4_b d3_b d3_b d3_b d3_b vdd 0 lna_analog
rclk clk 0 100

* 50 ohm port through the dc block, mixer loads
rs rfin in 50
cblock in 0 100p
xclp outp 0 cap_cmim w=11.55u l=11.55u
xcln outn 0 cap_cmim w=11.55u l=11.55u
.option num_threads=1

.control
* outputs and the core at mid code
save v(outp) v(outn) v(rfin) v(vdd) v(xmid.vb3) v(xmid.vb4) v(xmid.vb_casc)
save @n.xmid.xcore.xm1.nsg13_lv_nmos[vds] @n.xmid.xcore.xm1.nsg13_lv_nmos[vdss] @n.xmid.xcore.xm1.nsg13_lv_nmos[ids]
save @n.xmid.xcore.xm2.nsg13_lv_nmos[vds] @n.xmid.xcore.xm2.nsg13_lv_nmos[vdss]
save @n.xmid.xcore.xm2c.nsg13_lv_nmos[vds] @n.xmid.xcore.xm2c.nsg13_lv_nmos[vdss] @n.xmid.xcore.xm2c.nsg13_lv_nmos[ids]
save @n.xmid.xcore.xm3.nsg13_lv_pmos[gm] @n.xmid.xcore.xm3.nsg13_lv_pmos[gds] @n.xmid.xcore.xm3.nsg13_lv_pmos[ids]
save @n.xmid.xcore.xm4.nsg13_lv_pmos[gm] @n.xmid.xcore.xm4.nsg13_lv_pmos[gds] @n.xmid.xcore.xm4.nsg13_lv_pmos[ids]

* bias devices that must be saturated (the first instance of each replica), the cg feed and the
* pull-downs of the load-gate amplifiers
save @n.xmid.xbias.xmpcg.nsg13_lv_pmos[vds] @n.xmid.xbias.xmpcg.nsg13_lv_pmos[vdss]
save @n.xmid.xbias.xa3.xmpd.nsg13_lv_nmos[vds] @n.xmid.xbias.xa4.xmpd.nsg13_lv_nmos[vds]
save @n.xmid.xbias.xmn0.nsg13_lv_nmos[vds] @n.xmid.xbias.xmn0.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xmnc0.nsg13_lv_nmos[vds] @n.xmid.xbias.xmnc0.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xmn1.nsg13_lv_nmos[vds] @n.xmid.xbias.xmn1.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xmnc1.nsg13_lv_nmos[vds] @n.xmid.xbias.xmnc1.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xmn2.nsg13_lv_nmos[vds] @n.xmid.xbias.xmn2.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xmnc2.nsg13_lv_nmos[vds] @n.xmid.xbias.xmnc2.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xmn3.nsg13_lv_nmos[vds] @n.xmid.xbias.xmn3.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xmnc3.nsg13_lv_nmos[vds] @n.xmid.xbias.xmnc3.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xmn4.nsg13_lv_nmos[vds] @n.xmid.xbias.xmn4.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xmnc4.nsg13_lv_nmos[vds] @n.xmid.xbias.xmnc4.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xmn5.nsg13_lv_nmos[vds] @n.xmid.xbias.xmn5.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xmnc5.nsg13_lv_nmos[vds] @n.xmid.xbias.xmnc5.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xm2r0.nsg13_lv_nmos[vds] @n.xmid.xbias.xm2r0.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xm2cr0.nsg13_lv_nmos[vds] @n.xmid.xbias.xm2cr0.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xm1l0.nsg13_lv_nmos[vds] @n.xmid.xbias.xm1l0.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xmp0.nsg13_lv_pmos[vds] @n.xmid.xbias.xmp0.nsg13_lv_pmos[vdss]
save @n.xmid.xbias.xmpc0.nsg13_lv_pmos[vds] @n.xmid.xbias.xmpc0.nsg13_lv_pmos[vdss]
save @n.xmid.xbias.xmpcs.nsg13_lv_pmos[vds] @n.xmid.xbias.xmpcs.nsg13_lv_pmos[vdss]
save @n.xmid.xbias.xmpccs.nsg13_lv_pmos[vds] @n.xmid.xbias.xmpccs.nsg13_lv_pmos[vdss]
save @n.xmid.xbias.xmpcc.nsg13_lv_pmos[vds] @n.xmid.xbias.xmpcc.nsg13_lv_pmos[vdss]
save @n.xmid.xbias.xa3.xmt.nsg13_lv_nmos[vds] @n.xmid.xbias.xa3.xmt.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xa3.xmtc.nsg13_lv_nmos[vds] @n.xmid.xbias.xa3.xmtc.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xa3.xmi1.nsg13_lv_nmos[vds] @n.xmid.xbias.xa3.xmi1.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xa3.xmi2.nsg13_lv_nmos[vds] @n.xmid.xbias.xa3.xmi2.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xa4.xmt.nsg13_lv_nmos[vds] @n.xmid.xbias.xa4.xmt.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xa4.xmtc.nsg13_lv_nmos[vds] @n.xmid.xbias.xa4.xmtc.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xa4.xmi1.nsg13_lv_nmos[vds] @n.xmid.xbias.xa4.xmi1.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xa4.xmi2.nsg13_lv_nmos[vds] @n.xmid.xbias.xa4.xmi2.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xa3.xml2.nsg13_lv_pmos[vds] @n.xmid.xbias.xa3.xml2.nsg13_lv_pmos[vdss]
save @n.xmid.xbias.xa3.xmo.nsg13_lv_pmos[vds] @n.xmid.xbias.xa3.xmo.nsg13_lv_pmos[vdss]
save @n.xmid.xbias.xa4.xml2.nsg13_lv_pmos[vds] @n.xmid.xbias.xa4.xml2.nsg13_lv_pmos[vdss]
save @n.xmid.xbias.xa4.xmo.nsg13_lv_pmos[vds] @n.xmid.xbias.xa4.xmo.nsg13_lv_pmos[vdss]

tran 2n 4.1u

* outputs
meas tran off_mid find v(outp) at=2.1u
meas tran off_mid_n find v(outn) at=2.1u
meas tran off_lo find v(outp) at=3.1u
meas tran off_lo_n find v(outn) at=3.1u
meas tran off_hi find v(outp) at=4.1u
meas tran off_hi_n find v(outn) at=4.1u
meas tran vrfin find v(rfin) at=2.1u
meas tran vdd_v find v(vdd) at=2.1u
meas tran vb3_v find v(xmid.vb3) at=2.1u
meas tran vb4_v find v(xmid.vb4) at=2.1u
meas tran vb_casc_v find v(xmid.vb_casc) at=2.1u

* core
meas tran m1_vds find @n.xmid.xcore.xm1.nsg13_lv_nmos[vds] at=2.1u
meas tran m1_vdss find @n.xmid.xcore.xm1.nsg13_lv_nmos[vdss] at=2.1u
meas tran m1_ids find @n.xmid.xcore.xm1.nsg13_lv_nmos[ids] at=2.1u
meas tran m2_vds find @n.xmid.xcore.xm2.nsg13_lv_nmos[vds] at=2.1u
meas tran m2_vdss find @n.xmid.xcore.xm2.nsg13_lv_nmos[vdss] at=2.1u
meas tran m2c_vds find @n.xmid.xcore.xm2c.nsg13_lv_nmos[vds] at=2.1u
meas tran m2c_vdss find @n.xmid.xcore.xm2c.nsg13_lv_nmos[vdss] at=2.1u
meas tran m2c_ids find @n.xmid.xcore.xm2c.nsg13_lv_nmos[ids] at=2.1u
meas tran m3_gm find @n.xmid.xcore.xm3.nsg13_lv_pmos[gm] at=2.1u
meas tran m3_gds find @n.xmid.xcore.xm3.nsg13_lv_pmos[gds] at=2.1u
meas tran m3_ids find @n.xmid.xcore.xm3.nsg13_lv_pmos[ids] at=2.1u
meas tran m4_gm find @n.xmid.xcore.xm4.nsg13_lv_pmos[gm] at=2.1u
meas tran m4_gds find @n.xmid.xcore.xm4.nsg13_lv_pmos[gds] at=2.1u
meas tran m4_ids find @n.xmid.xcore.xm4.nsg13_lv_pmos[ids] at=2.1u

* bias
meas tran feed_vds find @n.xmid.xbias.xmpcg.nsg13_lv_pmos[vds] at=2.1u
meas tran feed_vdss find @n.xmid.xbias.xmpcg.nsg13_lv_pmos[vdss] at=2.1u
meas tran a3_pulldown_vds_v find @n.xmid.xbias.xa3.xmpd.nsg13_lv_nmos[vds] at=2.1u
meas tran a4_pulldown_vds_v find @n.xmid.xbias.xa4.xmpd.nsg13_lv_nmos[vds] at=2.1u
meas tran mn0_vds find @n.xmid.xbias.xmn0.nsg13_lv_nmos[vds] at=2.1u
meas tran mn0_vdss find @n.xmid.xbias.xmn0.nsg13_lv_nmos[vdss] at=2.1u
meas tran mnc0_vds find @n.xmid.xbias.xmnc0.nsg13_lv_nmos[vds] at=2.1u
meas tran mnc0_vdss find @n.xmid.xbias.xmnc0.nsg13_lv_nmos[vdss] at=2.1u
meas tran mn1_vds find @n.xmid.xbias.xmn1.nsg13_lv_nmos[vds] at=2.1u
meas tran mn1_vdss find @n.xmid.xbias.xmn1.nsg13_lv_nmos[vdss] at=2.1u
meas tran mnc1_vds find @n.xmid.xbias.xmnc1.nsg13_lv_nmos[vds] at=2.1u
meas tran mnc1_vdss find @n.xmid.xbias.xmnc1.nsg13_lv_nmos[vdss] at=2.1u
meas tran mn2_vds find @n.xmid.xbias.xmn2.nsg13_lv_nmos[vds] at=2.1u
meas tran mn2_vdss find @n.xmid.xbias.xmn2.nsg13_lv_nmos[vdss] at=2.1u
meas tran mnc2_vds find @n.xmid.xbias.xmnc2.nsg13_lv_nmos[vds] at=2.1u
meas tran mnc2_vdss find @n.xmid.xbias.xmnc2.nsg13_lv_nmos[vdss] at=2.1u
meas tran mn3_vds find @n.xmid.xbias.xmn3.nsg13_lv_nmos[vds] at=2.1u
meas tran mn3_vdss find @n.xmid.xbias.xmn3.nsg13_lv_nmos[vdss] at=2.1u
meas tran mnc3_vds find @n.xmid.xbias.xmnc3.nsg13_lv_nmos[vds] at=2.1u
meas tran mnc3_vdss find @n.xmid.xbias.xmnc3.nsg13_lv_nmos[vdss] at=2.1u
meas tran mn4_vds find @n.xmid.xbias.xmn4.nsg13_lv_nmos[vds] at=2.1u
meas tran mn4_vdss find @n.xmid.xbias.xmn4.nsg13_lv_nmos[vdss] at=2.1u
meas tran mnc4_vds find @n.xmid.xbias.xmnc4.nsg13_lv_nmos[vds] at=2.1u
meas tran mnc4_vdss find @n.xmid.xbias.xmnc4.nsg13_lv_nmos[vdss] at=2.1u
meas tran mn5_vds find @n.xmid.xbias.xmn5.nsg13_lv_nmos[vds] at=2.1u
meas tran mn5_vdss find @n.xmid.xbias.xmn5.nsg13_lv_nmos[vdss] at=2.1u
meas tran mnc5_vds find @n.xmid.xbias.xmnc5.nsg13_lv_nmos[vds] at=2.1u
meas tran mnc5_vdss find @n.xmid.xbias.xmnc5.nsg13_lv_nmos[vdss] at=2.1u
meas tran m2r_vds find @n.xmid.xbias.xm2r0.nsg13_lv_nmos[vds] at=2.1u
meas tran m2r_vdss find @n.xmid.xbias.xm2r0.nsg13_lv_nmos[vdss] at=2.1u
meas tran m2cr_vds find @n.xmid.xbias.xm2cr0.nsg13_lv_nmos[vds] at=2.1u
meas tran m2cr_vdss find @n.xmid.xbias.xm2cr0.nsg13_lv_nmos[vdss] at=2.1u
meas tran m1l_vds find @n.xmid.xbias.xm1l0.nsg13_lv_nmos[vds] at=2.1u
meas tran m1l_vdss find @n.xmid.xbias.xm1l0.nsg13_lv_nmos[vdss] at=2.1u
meas tran mp0_vds find @n.xmid.xbias.xmp0.nsg13_lv_pmos[vds] at=2.1u
meas tran mp0_vdss find @n.xmid.xbias.xmp0.nsg13_lv_pmos[vdss] at=2.1u
meas tran mpc0_vds find @n.xmid.xbias.xmpc0.nsg13_lv_pmos[vds] at=2.1u
meas tran mpc0_vdss find @n.xmid.xbias.xmpc0.nsg13_lv_pmos[vdss] at=2.1u
meas tran mpcs_vds find @n.xmid.xbias.xmpcs.nsg13_lv_pmos[vds] at=2.1u
meas tran mpcs_vdss find @n.xmid.xbias.xmpcs.nsg13_lv_pmos[vdss] at=2.1u
meas tran mpccs_vds find @n.xmid.xbias.xmpccs.nsg13_lv_pmos[vds] at=2.1u
meas tran mpccs_vdss find @n.xmid.xbias.xmpccs.nsg13_lv_pmos[vdss] at=2.1u
meas tran mpcc_vds find @n.xmid.xbias.xmpcc.nsg13_lv_pmos[vds] at=2.1u
meas tran mpcc_vdss find @n.xmid.xbias.xmpcc.nsg13_lv_pmos[vdss] at=2.1u
meas tran a3_tail_vds find @n.xmid.xbias.xa3.xmt.nsg13_lv_nmos[vds] at=2.1u
meas tran a3_tail_vdss find @n.xmid.xbias.xa3.xmt.nsg13_lv_nmos[vdss] at=2.1u
meas tran a3_tail_casc_vds find @n.xmid.xbias.xa3.xmtc.nsg13_lv_nmos[vds] at=2.1u
meas tran a3_tail_casc_vdss find @n.xmid.xbias.xa3.xmtc.nsg13_lv_nmos[vdss] at=2.1u
meas tran a3_pair_p_vds find @n.xmid.xbias.xa3.xmi1.nsg13_lv_nmos[vds] at=2.1u
meas tran a3_pair_p_vdss find @n.xmid.xbias.xa3.xmi1.nsg13_lv_nmos[vdss] at=2.1u
meas tran a3_pair_n_vds find @n.xmid.xbias.xa3.xmi2.nsg13_lv_nmos[vds] at=2.1u
meas tran a3_pair_n_vdss find @n.xmid.xbias.xa3.xmi2.nsg13_lv_nmos[vdss] at=2.1u
meas tran a4_tail_vds find @n.xmid.xbias.xa4.xmt.nsg13_lv_nmos[vds] at=2.1u
meas tran a4_tail_vdss find @n.xmid.xbias.xa4.xmt.nsg13_lv_nmos[vdss] at=2.1u
meas tran a4_tail_casc_vds find @n.xmid.xbias.xa4.xmtc.nsg13_lv_nmos[vds] at=2.1u
meas tran a4_tail_casc_vdss find @n.xmid.xbias.xa4.xmtc.nsg13_lv_nmos[vdss] at=2.1u
meas tran a4_pair_p_vds find @n.xmid.xbias.xa4.xmi1.nsg13_lv_nmos[vds] at=2.1u
meas tran a4_pair_p_vdss find @n.xmid.xbias.xa4.xmi1.nsg13_lv_nmos[vdss] at=2.1u
meas tran a4_pair_n_vds find @n.xmid.xbias.xa4.xmi2.nsg13_lv_nmos[vds] at=2.1u
meas tran a4_pair_n_vdss find @n.xmid.xbias.xa4.xmi2.nsg13_lv_nmos[vdss] at=2.1u
meas tran a3_load_vds find @n.xmid.xbias.xa3.xml2.nsg13_lv_pmos[vds] at=2.1u
meas tran a3_load_vdss find @n.xmid.xbias.xa3.xml2.nsg13_lv_pmos[vdss] at=2.1u
meas tran a3_out_vds find @n.xmid.xbias.xa3.xmo.nsg13_lv_pmos[vds] at=2.1u
meas tran a3_out_vdss find @n.xmid.xbias.xa3.xmo.nsg13_lv_pmos[vdss] at=2.1u
meas tran a4_load_vds find @n.xmid.xbias.xa4.xml2.nsg13_lv_pmos[vds] at=2.1u
meas tran a4_load_vdss find @n.xmid.xbias.xa4.xml2.nsg13_lv_pmos[vdss] at=2.1u
meas tran a4_out_vds find @n.xmid.xbias.xa4.xmo.nsg13_lv_pmos[vds] at=2.1u
meas tran a4_out_vdss find @n.xmid.xbias.xa4.xmo.nsg13_lv_pmos[vdss] at=2.1u

* offsets and trim reach
let offset_00000_mv = (off_lo-off_lo_n)*1000
let offset_10000_mv = (off_mid-off_mid_n)*1000
let offset_11111_mv = (off_hi-off_hi_n)*1000
let trim_range_mv = (off_lo-off_lo_n-off_hi+off_hi_n)*1000
let reach_low_mv = offset_00000_mv
let reach_high_mv = -offset_11111_mv
let rfin_v = vrfin
let load_drop_v = vdd_v-off_mid

* load k: gm over the total dc conductance with the rppd, whose current is the stage current less the pmos current
let g_rp3 = (abs(m1_ids)-abs(m3_ids))/(vdd_v-off_mid)
let g_rp4 = (abs(m2c_ids)-abs(m4_ids))/(vdd_v-off_mid_n)
let k3 = m3_gm/(m3_gds+g_rp3)
let k4 = m4_gm/(m4_gds+g_rp4)
let k3_alone = m3_gm/m3_gds
let k4_alone = m4_gm/m4_gds
let i4_over_i3 = m4_ids/m3_ids

* saturation margins
let m1_margin_v = abs(m1_vds)-abs(m1_vdss)
let m2_margin_v = abs(m2_vds)-abs(m2_vdss)
let m2c_margin_v = abs(m2c_vds)-abs(m2c_vdss)
let feed_margin_v = abs(feed_vds)-abs(feed_vdss)
let mn0_margin_v = abs(mn0_vds)-abs(mn0_vdss)
let mnc0_margin_v = abs(mnc0_vds)-abs(mnc0_vdss)
let mn1_margin_v = abs(mn1_vds)-abs(mn1_vdss)
let mnc1_margin_v = abs(mnc1_vds)-abs(mnc1_vdss)
let mn2_margin_v = abs(mn2_vds)-abs(mn2_vdss)
let mnc2_margin_v = abs(mnc2_vds)-abs(mnc2_vdss)
let mn3_margin_v = abs(mn3_vds)-abs(mn3_vdss)
let mnc3_margin_v = abs(mnc3_vds)-abs(mnc3_vdss)
let mn4_margin_v = abs(mn4_vds)-abs(mn4_vdss)
let mnc4_margin_v = abs(mnc4_vds)-abs(mnc4_vdss)
let mn5_margin_v = abs(mn5_vds)-abs(mn5_vdss)
let mnc5_margin_v = abs(mnc5_vds)-abs(mnc5_vdss)
let m2r_margin_v = abs(m2r_vds)-abs(m2r_vdss)
let m2cr_margin_v = abs(m2cr_vds)-abs(m2cr_vdss)
let m1l_margin_v = abs(m1l_vds)-abs(m1l_vdss)
let mp0_margin_v = abs(mp0_vds)-abs(mp0_vdss)
let mpc0_margin_v = abs(mpc0_vds)-abs(mpc0_vdss)
let mpcs_margin_v = abs(mpcs_vds)-abs(mpcs_vdss)
let mpccs_margin_v = abs(mpccs_vds)-abs(mpccs_vdss)
let mpcc_margin_v = abs(mpcc_vds)-abs(mpcc_vdss)
let a3_tail_margin_v = abs(a3_tail_vds)-abs(a3_tail_vdss)
let a3_tail_casc_margin_v = abs(a3_tail_casc_vds)-abs(a3_tail_casc_vdss)
let a3_pair_p_margin_v = abs(a3_pair_p_vds)-abs(a3_pair_p_vdss)
let a3_pair_n_margin_v = abs(a3_pair_n_vds)-abs(a3_pair_n_vdss)
let a4_tail_margin_v = abs(a4_tail_vds)-abs(a4_tail_vdss)
let a4_tail_casc_margin_v = abs(a4_tail_casc_vds)-abs(a4_tail_casc_vdss)
let a4_pair_p_margin_v = abs(a4_pair_p_vds)-abs(a4_pair_p_vdss)
let a4_pair_n_margin_v = abs(a4_pair_n_vds)-abs(a4_pair_n_vdss)
let a3_load_margin_v = abs(a3_load_vds)-abs(a3_load_vdss)
let a3_out_margin_v = abs(a3_out_vds)-abs(a3_out_vdss)
let a4_load_margin_v = abs(a4_load_vds)-abs(a4_load_vdss)
let a4_out_margin_v = abs(a4_out_vds)-abs(a4_out_vdss)
let a3_out_vsd_v = abs(a3_out_vds)
let a4_out_vsd_v = abs(a4_out_vds)

print load_drop_v offset_00000_mv offset_10000_mv offset_11111_mv trim_range_mv reach_low_mv reach_high_mv rfin_v
print k3 k4 k3_alone k4_alone i4_over_i3 vb3_v vb4_v vb_casc_v
print m1_margin_v m2_margin_v m2c_margin_v feed_margin_v
print mn0_margin_v mnc0_margin_v mn1_margin_v mnc1_margin_v mn2_margin_v mnc2_margin_v mn3_margin_v mnc3_margin_v mn4_margin_v mnc4_margin_v mn5_margin_v mnc5_margin_v m2r_margin_v m2cr_margin_v m1l_margin_v mp0_margin_v mpc0_margin_v mpcs_margin_v mpccs_margin_v mpcc_margin_v a3_tail_margin_v a3_tail_casc_margin_v a3_pair_p_margin_v a3_pair_n_margin_v a4_tail_margin_v a4_tail_casc_margin_v a4_pair_p_margin_v a4_pair_n_margin_v a3_load_margin_v a3_out_margin_v a4_load_margin_v a4_out_margin_v
print a3_out_vsd_v a4_out_vsd_v a3_pulldown_vds_v a4_pulldown_vds_v
.endc
.end
