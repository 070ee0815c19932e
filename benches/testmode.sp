Docub test-mode bench
.include filter_rig.sp

* carrier for the in-filter gain while TSEL is 00
bsource src 0 v = v(vdd)/2 + 0.3*sin(6.283185307*10k*time)*v(vdd)/{vdd}

* TSEL: 00 filter to 240 us, 01 UGA1 to 325 us, 10 UGA2 to 410 us, 11 VCM observe to 435 us
vtsel0 tsel0_host 0 pwl(0 0 240u 0 240.01u {vdd} 325u {vdd} 325.01u 0 410u 0 410.01u {vdd})
vtsel1 tsel1_host 0 pwl(0 0 325u 0 325.01u {vdd})
rtsel0 tsel0_host tsel0 1k
rtsel1 tsel1_host tsel1 1k

* Tester staircase over x1's swing, five levels for each UGA. The first level of each lasts
* 25 us, since TSEL takes up to two PH2 periods through the synchronizer, and the others 15 us.
vtestin testin_level 0 pwl(0 {vdd/2} 240u {vdd/2}
+ 240.01u {0.25*vdd} 265u {0.25*vdd} 265.01u {0.375*vdd} 280u {0.375*vdd}
+ 280.01u {0.5*vdd} 295u {0.5*vdd} 295.01u {0.625*vdd} 310u {0.625*vdd}
+ 310.01u {0.75*vdd} 325u {0.75*vdd}
+ 325.01u {0.25*vdd} 350u {0.25*vdd} 350.01u {0.375*vdd} 365u {0.375*vdd}
+ 365.01u {0.5*vdd} 380u {0.5*vdd} 380.01u {0.625*vdd} 395u {0.625*vdd}
+ 395.01u {0.75*vdd} 435u {0.75*vdd})
* no higher than the supply during its ramp
btestin testin_host 0 v = v(testin_level)*v(vdd)/{vdd}
rtestin testin_host testin 1k

.control
save v(ph1) v(tsel0) v(tsel1) v(testin) v(testout) v(xdut.x1) v(vout) v(xdut.x2) v(xdut.o2) v(xdut.vcm)
tran 100n 435u 0 250n
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(ph1) v(tsel0) v(tsel1) v(testin) v(testout) v(xdut.x1) v(vout) v(xdut.x2) v(xdut.o2) v(xdut.vcm)
.endc
.end
