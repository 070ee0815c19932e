Docub large-signal ringing bench
.include filter_rig.sp
.include filter_idle_pins.sp

* A carrier at the full input range drives o1 across both input pairs' turn-off points, and is
* cut to VDD/2 near a positive peak in the middle of a PH2, 4.2 carrier periods after it starts,
* when the output has built up to 93% of its swing. The post takes that cut as the step and fits
* the free decay that follows.
.param swing={vdd/2-0.15} release=449.5u
vgate gate 0 pwl(0 1 {release} 1 {release+20n} 0)
bsource src 0 v = v(vdd)/2 + {swing}*sin(6.283185307*10k*(time-25u))*v(gate)*v(vdd)/{vdd}

.control
save v(ph1) v(vin) v(vout)
tran 100n 0.65m 0 250n
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(ph1) v(vin) v(vout)
.endc
.end
