Docub linearity bench
.include filter_rig.sp
.include filter_idle_pins.sp

* 0.8 Vpp carrier, envelope as in the carrier bench
bsource src 0 v = {vdd/2} + 0.4*sin(6.283185307*10k*time)*min(1, time/0.2m)

.control
save v(ph1) v(vout)
tran 20n 1.5m 0 50n
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(ph1) v(vout)
.endc
.end
