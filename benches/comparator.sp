balance comparator offset, slow ramp up and down
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/balance_comparator.spice
.option num_threads=1

.param vdd=1.2
.param vcm={vdd-0.15}
.param span=8m
.param rate=4k
.param tstart=307.5n
.param tramp={2*span/rate}

Vdd vdd 0 {vdd}

* inputs through the source impedance of the core
* the ramp moves 0.2 mV per clock cycle, and the mean of the rising and falling trips cancels the filter lag
* it turns a quarter cycle before a clock edge, so the two trips sample grids half a step apart and the mean is within 0.05 mV
Vinp srcp 0 PWL(0 {vcm-span/2} {tstart} {vcm-span/2} {tstart+tramp} {vcm+span/2} {tstart+2*tramp} {vcm-span/2})
Vinn srcn 0 PWL(0 {vcm+span/2} {tstart} {vcm+span/2} {tstart+tramp} {vcm-span/2} {tstart+2*tramp} {vcm+span/2})
Rsp srcp inp 200
Rsn srcn inn 200

Vclk clksrc 0 PULSE(0 {vdd} 20n 0.5n 0.5n 24.5n 50n)
Rclk clksrc clk 100

Xdut vdd 0 inp inn clk cmp balance_comparator

* load of one kit buffer and 200 fF
Xload cmpbuf cmp vdd 0 sg13g2_buf_1
Xcload cmp 0 cap_cmim w=11.5u l=11.5u

.tran 0.2n {tstart+2*tramp}

.control
save v(inp) v(inn) v(cmp) v(vdd)
run
set wr_vecnames
set wr_singlescale
wrdata comparator.dat v(inp) v(inn) v(cmp) v(vdd)
.endc

.end
