Docub carrier bench
.include filter_rig.sp
.include filter_idle_pins.sp

* 0.6 Vpp carrier about mid-supply. The measurement fits the decaying start-up mode with it.
bsource src 0 v = v(vdd)/2 + 0.3*sin(6.283185307*10k*time)*v(vdd)/{vdd}

.control
save v(ph1) v(src) v(vout) v(xdut.vcm) v(xdut.o2) v(xdut.x1) v(xdut.x2)
tran 100n 0.36m 0 250n
set wr_singlescale
set wr_vecnames
wrdata carrier.txt v(ph1) v(src) v(vout) v(xdut.vcm) v(xdut.o2)
.endc
.end
