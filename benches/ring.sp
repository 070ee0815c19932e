Docub ringing bench
.include filter_rig.sp
.include filter_idle_pins.sp

* 0.3 V step in the middle of a PH2, six periods after the filter leaves its parked state
vsource src 0 pwl(0 {vdd/2-0.15} 54.5u {vdd/2-0.15} 54.52u {vdd/2+0.15})

.control
save v(ph1) v(vin) v(vout)
tran 100n 0.35m 0 250n
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(ph1) v(vin) v(vout)
.endc
.end
