Docub test-mode bench
.include filter_rig.sp

* carrier for the in-filter gain while TSEL is 00
bsource src 0 v = v(vdd)/2 + 0.3*sin(6.283185307*10k*time)*v(vdd)/{vdd}

* TSEL: 00 filter to 130 us, 01 UGA1 to 205 us, 10 UGA2 to 290 us, 11 VCM observe to 315 us
vtsel0 tsel0_host 0 pwl(0 0 130u 0 130.01u {vdd} 205u {vdd} 205.01u 0 290u 0 290.01u {vdd})
vtsel1 tsel1_host 0 pwl(0 0 205u 0 205.01u {vdd})
rtsel0 tsel0_host tsel0 1k
rtsel1 tsel1_host tsel1 1k

* Tester staircase over x1's swing, five levels for each UGA. The first level of each lasts
* 25 us, since TSEL takes up to two PH2 periods through the synchronizer. UGA1's other levels
* last 12.5 us, which leave the test follower 2.5 us to settle before the post's 10 us average.
* UGA2's last 15 us, since with 12.5 us its test gain moved by 3e-4 (record of design
* failures, section CI time). Every change falls 0.8 us before a phase ends.
vtestin testin_level 0 pwl(0 {vdd/2} 130u {vdd/2}
+ 130.01u {0.25*vdd} 155u {0.25*vdd} 155.01u {0.375*vdd} 167.5u {0.375*vdd}
+ 167.51u {0.5*vdd} 180u {0.5*vdd} 180.01u {0.625*vdd} 192.5u {0.625*vdd}
+ 192.51u {0.75*vdd} 205u {0.75*vdd}
+ 205.01u {0.25*vdd} 230u {0.25*vdd} 230.01u {0.375*vdd} 245u {0.375*vdd}
+ 245.01u {0.5*vdd} 260u {0.5*vdd} 260.01u {0.625*vdd} 275u {0.625*vdd}
+ 275.01u {0.75*vdd} 315u {0.75*vdd})
* no higher than the supply during its ramp
btestin testin_host 0 v = v(testin_level)*v(vdd)/{vdd}
rtestin testin_host testin 1k

.control
save v(ph1) v(tsel0) v(tsel1) v(testin) v(testout) v(xdut.x1) v(vout) v(xdut.x2) v(xdut.o2) v(xdut.vcm)
tran 100n 315u 0 250n
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(ph1) v(tsel0) v(tsel1) v(testin) v(testout) v(xdut.x1) v(vout) v(xdut.x2) v(xdut.o2) v(xdut.vcm)
.endc
.end
