Docub ringing bench
.include filter_rig.sp
.include filter_idle_pins.sp

* 0.3 V step in the middle of a PH2, after the start-up has settled
vsource src 0 pwl(0 {vdd/2-0.15} 204.5u {vdd/2-0.15} 204.52u {vdd/2+0.15})

.control
save v(ph1) v(vin) v(vout)
tran 20n 1.3m 0 50n
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(ph1) v(vin) v(vout)
.endc
.end
