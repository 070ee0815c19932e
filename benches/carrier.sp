Docub carrier bench
.include filter_rig.sp
.include filter_idle_pins.sp

* 0.6 Vpp carrier about mid-supply. Its envelope rises over 0.2 ms, so the resonator starts with little transient.
bsource src 0 v = {vdd/2} + 0.3*sin(6.283185307*10k*time)*min(1, time/0.2m)

.control
save v(ph1) v(src) v(vout) v(xdut.vcm) v(xdut.o2) v(xdut.x1) v(xdut.x2)
tran 20n 1.5m 0 50n
set wr_singlescale
set wr_vecnames
wrdata carrier.txt v(ph1) v(src) v(vout) v(xdut.vcm) v(xdut.o2)
.endc
.end
