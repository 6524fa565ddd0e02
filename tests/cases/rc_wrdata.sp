50 ohm source into an rc low pass for the wrdata reader tests
* generated rc_ac.txt, rc_noise.txt and rc_tran.txt in this folder with ngspice -b rc_wrdata.sp

v1 src 0 dc 0 ac 1 sin(0 0.0123 1meg)
r1 src out 50
c1 out 0 20n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 5 10k 10meg
wrdata rc_ac.txt v(out) v(src)
noise v(out) v1 dec 5 10k 10meg
setplot noise1
wrdata rc_noise.txt onoise_spectrum
tran 100n 3.2u 0 100n
wrdata rc_tran.txt v(src) v(out)
.endc
.end
