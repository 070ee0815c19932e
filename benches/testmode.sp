Docub test-mode bench
.include filter_rig.sp

* carrier for the in-filter gain while TSEL is 00
bsource src 0 v = v(vdd)/2 + 0.3*sin(6.283185307*10k*time)*v(vdd)/{vdd}

* TSEL: 00 filter to 150 us, 01 UGA1 to 270 us, 10 UGA2 to 390 us, 11 VCM observe to 420 us
vtsel0 tsel0_host 0 pwl(0 0 150u 0 150.01u {vdd} 270u {vdd} 270.01u 0 390u 0 390.01u {vdd})
vtsel1 tsel1_host 0 pwl(0 0 270u 0 270.01u {vdd})
rtsel0 tsel0_host tsel0 1k
rtsel1 tsel1_host tsel1 1k

* tester staircase, three levels of 40 us for each UGA, starting with its TSEL code
vtestin testin_level 0 pwl(0 {vdd/2}
+ 150u {vdd/2} 150.01u {0.25*vdd} 190u {0.25*vdd} 190.01u {0.5*vdd} 230u {0.5*vdd} 230.01u {0.75*vdd}
+ 270u {0.75*vdd} 270.01u {0.25*vdd} 310u {0.25*vdd} 310.01u {0.5*vdd} 350u {0.5*vdd} 350.01u {0.75*vdd}
+ 420u {0.75*vdd})
* no higher than the supply during its ramp
btestin testin_host 0 v = v(testin_level)*v(vdd)/{vdd}
rtestin testin_host testin 1k

.control
save v(ph1) v(tsel0) v(tsel1) v(testin) v(testout) v(xdut.x1) v(vout) v(xdut.x2) v(xdut.o2) v(xdut.vcm)
tran 100n 420u 0 250n
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(ph1) v(tsel0) v(tsel1) v(testin) v(testout) v(xdut.x1) v(vout) v(xdut.x2) v(xdut.o2) v(xdut.vcm)
.endc
.end
