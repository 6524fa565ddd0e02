sim: power-up, calibration and 200 ns of a -40 dBm 900 MHz tone
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param t_ramp=500n t_tone=3.0u t_burst=200n t_stop=3.21u

.control
set table = sim.dat
.endc
.include whole.inc
.end
