wrdata header and layout of a short clocked run
v1 ph1 0 pulse(0 1.2 0.1u 10n 10n 2.3u 5u)
v2 vin 0 pwl(0 0.6 1.2u 0.6 1.21u 0.7)
r1 vin vout 1k
c1 vout 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05u 12u
wrdata clock.txt v(ph1) v(vin) v(vout)
.endc
.end
