Docub ringing bench
.include filter_rig.sp
.include filter_idle_pins.sp

* 0.3 V step in the middle of a PH2, six periods after the filter leaves its parked state
vstep step 0 pwl(0 -0.15 54.5u -0.15 54.52u 0.15)
bsource src 0 v = v(vdd)/2 + v(step)*v(vdd)/{vdd}

.control
save v(ph1) v(vin) v(vout)
tran 100n 0.25m 0 250n
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(ph1) v(vin) v(vout)
.endc
.end
