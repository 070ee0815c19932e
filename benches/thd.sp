Docub linearity bench
.include filter_rig.sp
.include filter_idle_pins.sp

* 0.8 Vpp carrier, fitted with the start-up mode as in the carrier bench
bsource src 0 v = v(vdd)/2 + 0.4*sin(6.283185307*10k*time)*v(vdd)/{vdd}

.control
save v(ph1) v(src) v(vout)
tran 100n 0.36m 0 250n
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(ph1) v(src) v(vout)
.endc
.end
