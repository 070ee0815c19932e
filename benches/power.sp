Docub supply power bench
.include filter_rig.sp
.include filter_idle_pins.sp

bsource src 0 v = v(vdd)/2 + 0.3*sin(6.283185307*10k*time)*v(vdd)/{vdd}

* supply power in uW
bpower power 0 v = -i(vdd)*{vdd}*1e6

* 20 whole clock periods once the filter runs
.tran 100n 0.15m 0 250n
.meas tran power_uw avg v(power) from=41u to=141u
.end
