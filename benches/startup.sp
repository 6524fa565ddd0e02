startup: power-up, calibration and a short 900 MHz burst
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param t_ramp=500n t_tone=3.1u t_burst=30n t_stop=3.14u

.control
set table = startup.dat
.endc
.include whole.inc
.end
