op: operating point at codes 00000, 10000 and 11111, from a transient
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/lna_top.spice
.param vdd=1.2

* supply ramp, then 2 us to settle
vdd vdd 0 pwl(0 0 100n {vdd})
iref0 vdd iref0 50u
iref1 vdd iref1 50u
iref2 vdd iref2 50u

* double feedback held until the bias has settled, as the calibration logic does
vhold hold_src 0 pwl(0 0 1n {vdd} 800n {vdd} 800.5n 0)
rhold hold_src hold 1k

* three copies, one a code
xlo vdd 0 rfin0 outp0 outn0 iref0 hold clk0 cmp0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 lna_analog
xmid vdd 0 rfin1 outp1 outn1 iref1 hold clk1 cmp1 vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 lna_analog
xhi vdd 0 rfin2 outp2 outn2 iref2 hold clk2 cmp2 vdd vdd vdd vdd vdd 0 0 0 0 0 vdd 0 lna_analog
rclk0 clk0 0 100
rclk1 clk1 0 100
rclk2 clk2 0 100

* 50 ohm ports through the dc block, mixer loads
rs0 rfin0 in0 50
cblock0 in0 0 100p
rs1 rfin1 in1 50
cblock1 in1 0 100p
rs2 rfin2 in2 50
cblock2 in2 0 100p
xcl0p outp0 0 cap_cmim w=11.55u l=11.55u
xcl0n outn0 0 cap_cmim w=11.55u l=11.55u
xcl1p outp1 0 cap_cmim w=11.55u l=11.55u
xcl1n outn1 0 cap_cmim w=11.55u l=11.55u
xcl2p outp2 0 cap_cmim w=11.55u l=11.55u
xcl2n outn2 0 cap_cmim w=11.55u l=11.55u
.option num_threads=1

.control
save v(outp0) v(outn0) v(outp1) v(outn1) v(outp2) v(outn2) v(rfin1) v(xmid.vb_cg) v(vdd)
save @n.xmid.xcore.xm1.nsg13_lv_nmos[vds] @n.xmid.xcore.xm1.nsg13_lv_nmos[vdss]
save @n.xmid.xbias.xmp1.nsg13_lv_pmos[vds] @n.xmid.xbias.xmp1.nsg13_lv_pmos[vdss]
save @n.xmid.xcore.xm3.nsg13_lv_pmos[gm] @n.xmid.xcore.xm3.nsg13_lv_pmos[gds] @n.xmid.xcore.xm3.nsg13_lv_pmos[ids]
save @n.xmid.xcore.xm4.nsg13_lv_pmos[gm] @n.xmid.xcore.xm4.nsg13_lv_pmos[gds] @n.xmid.xcore.xm4.nsg13_lv_pmos[ids]
tran 2n 2.1u
meas tran off_lo find v(outp0) at=2.1u
meas tran off_lo_n find v(outn0) at=2.1u
meas tran off_mid find v(outp1) at=2.1u
meas tran off_mid_n find v(outn1) at=2.1u
meas tran off_hi find v(outp2) at=2.1u
meas tran off_hi_n find v(outn2) at=2.1u
meas tran vrfin find v(rfin1) at=2.1u
meas tran m1_vds find @n.xmid.xcore.xm1.nsg13_lv_nmos[vds] at=2.1u
meas tran m1_vdss find @n.xmid.xcore.xm1.nsg13_lv_nmos[vdss] at=2.1u
meas tran feed_vds find @n.xmid.xbias.xmp1.nsg13_lv_pmos[vds] at=2.1u
meas tran feed_vdss find @n.xmid.xbias.xmp1.nsg13_lv_pmos[vdss] at=2.1u
meas tran m3_gm find @n.xmid.xcore.xm3.nsg13_lv_pmos[gm] at=2.1u
meas tran m3_gds find @n.xmid.xcore.xm3.nsg13_lv_pmos[gds] at=2.1u
meas tran m3_ids find @n.xmid.xcore.xm3.nsg13_lv_pmos[ids] at=2.1u
meas tran m4_gm find @n.xmid.xcore.xm4.nsg13_lv_pmos[gm] at=2.1u
meas tran m4_gds find @n.xmid.xcore.xm4.nsg13_lv_pmos[gds] at=2.1u
meas tran m4_ids find @n.xmid.xcore.xm4.nsg13_lv_pmos[ids] at=2.1u
let offset_00000_mv = (off_lo-off_lo_n)*1000
let offset_10000_mv = (off_mid-off_mid_n)*1000
let offset_11111_mv = (off_hi-off_hi_n)*1000
let trim_range_mv = (off_lo-off_lo_n-off_hi+off_hi_n)*1000
let reach_low_mv = offset_00000_mv
let reach_high_mv = -offset_11111_mv
let rfin_v = vrfin
let m1_margin_v = abs(m1_vds)-abs(m1_vdss)
let feed_margin_v = abs(feed_vds)-abs(feed_vdss)
let k3 = m3_gm/m3_gds
let k4 = m4_gm/m4_gds
let i4_over_i3 = m4_ids/m3_ids
print offset_00000_mv offset_10000_mv offset_11111_mv trim_range_mv reach_low_mv reach_high_mv rfin_v m1_margin_v feed_margin_v k3 k4 i4_over_i3
.endc
.end
