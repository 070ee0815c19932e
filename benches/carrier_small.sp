Docub carrier bench at 0.1 Vpp
.include filter_rig.sp
.include filter_idle_pins.sp

* 0.1 Vpp carrier about mid-supply, for the compression against the 0.6 Vpp carrier. At this
* level the start-up ring is a single mode, so the post fits the gain from 100 us to the end.
bsource src 0 v = v(vdd)/2 + 0.05*sin(6.283185307*10k*time)*v(vdd)/{vdd}

.control
save v(ph1) v(src) v(vout) v(xdut.vcm) v(xdut.o2)
tran 100n 0.5m 0 250n

set wr_singlescale
set wr_vecnames
wrdata carrier.txt v(ph1) v(src) v(vout) v(xdut.vcm) v(xdut.o2)
.endc
.end
