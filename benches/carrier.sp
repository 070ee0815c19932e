Docub carrier bench
.include filter_rig.sp
.include filter_idle_pins.sp

* 0.6 Vpp carrier about mid-supply. The post fits it from 250 us to the end with the decaying
* start-up mode, which at this level is no single mode before then.
bsource src 0 v = v(vdd)/2 + 0.3*sin(6.283185307*10k*time)*v(vdd)/{vdd}

* supply power in uW
bpower power 0 v = -i(vdd)*v(vdd)*1e6

.control
save v(ph1) v(src) v(vout) v(xdut.vcm) v(xdut.o2) v(xdut.x1) v(xdut.x2) v(power)
tran 100n 0.8m 0 250n

* 20 whole clock periods once the filter runs
meas tran power_uw avg v(power) from=41u to=141u
set wr_singlescale
set wr_vecnames
wrdata carrier.txt v(ph1) v(src) v(vout) v(xdut.vcm) v(xdut.o2)
.endc
.end
