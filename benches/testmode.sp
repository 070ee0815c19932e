Docub test-mode bench
.include filter_rig.sp

* carrier for the in-filter gain while TSEL is 00
bsource src 0 v = {vdd/2} + 0.3*sin(6.283185307*10k*time)

* TSEL: 00 filter to 350 us, 01 UGA1 to 560 us, 10 UGA2 to 770 us, 11 VCM observe to 820 us
vtsel0 tsel0_host 0 pwl(0 0 350u 0 350.01u {vdd} 560u {vdd} 560.01u 0 770u 0 770.01u {vdd})
vtsel1 tsel1_host 0 pwl(0 0 560u 0 560.01u {vdd})
rtsel0 tsel0_host tsel0 1k
rtsel1 tsel1_host tsel1 1k

* tester staircase, five levels of 42 us for each UGA, starting with its TSEL code
.param low={0.25*vdd} step={0.125*vdd}
vtestin testin_host 0 pwl(0 {vdd/2}
+ 350u {vdd/2} 350.01u {low+0*step} 392u {low+0*step} 392.01u {low+1*step}
+ 434u {low+1*step} 434.01u {low+2*step} 476u {low+2*step} 476.01u {low+3*step}
+ 518u {low+3*step} 518.01u {low+4*step} 560u {low+4*step} 560.01u {low+0*step}
+ 602u {low+0*step} 602.01u {low+1*step} 644u {low+1*step} 644.01u {low+2*step}
+ 686u {low+2*step} 686.01u {low+3*step} 728u {low+3*step} 728.01u {low+4*step}
+ 820u {low+4*step})
rtestin testin_host testin 1k

.control
save v(ph1) v(tsel0) v(tsel1) v(testin) v(testout) v(xdut.x1) v(vout) v(xdut.x2) v(xdut.o2) v(xdut.vcm)
tran 20n 820u 0 50n
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(ph1) v(tsel0) v(tsel1) v(testin) v(testout) v(xdut.x1) v(vout) v(xdut.x2) v(xdut.o2) v(xdut.vcm)
.endc
.end
