core_dc: supply current of the dfb core with its bias held at the typical values of the bias block
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/dfb_core.spice
.option num_threads=1
.param vdd=1.2

vdd vdd 0 {vdd}

* bias block outputs at mid code, tt
vb_cg vb_cg 0 0.883
vb_cs vb_cs 0 0.514
vb_casc vb_casc 0 1.082
vb3 vb3 0 0.338
vb4 vb4 0 0.418

* double feedback released
vhold dfb_hold 0 0
xcore vdd 0 rfin outp outn vb_cg vb_cs vb_casc vb3 vb4 dfb_hold dfb_core

* 50 ohm port with an off-chip dc block, mixer loads
rs rfin in 50
cblock in 0 100p
xcl1 outp 0 cap_cmim w=11.55u l=11.55u
xcl2 outn 0 cap_cmim w=11.55u l=11.55u

.control
op
let idd_ma = -i(vdd)*1e3
let rfin_v = v(rfin)
let outp_v = v(outp)
let outn_v = v(outn)
print idd_ma rfin_v outp_v outn_v
.endc
.end
