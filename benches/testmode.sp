Docub test-mode bench
.include filter_rig.sp

* carrier for the in-filter gain while TSEL is 00
bsource src 0 v = {vdd/2} + 0.3*sin(6.283185307*10k*time)

* TSEL: 00 filter to 200 us, 01 UGA1 to 320 us, 10 UGA2 to 440 us, 11 VCM observe to 470 us
vtsel0 tsel0_host 0 pwl(0 0 200u 0 200.01u {vdd} 320u {vdd} 320.01u 0 440u 0 440.01u {vdd})
vtsel1 tsel1_host 0 pwl(0 0 320u 0 320.01u {vdd})
rtsel0 tsel0_host tsel0 1k
rtsel1 tsel1_host tsel1 1k

* tester staircase, three levels of 40 us for each UGA, starting with its TSEL code
vtestin testin_host 0 pwl(0 {vdd/2}
+ 200u {vdd/2} 200.01u {0.25*vdd} 240u {0.25*vdd} 240.01u {0.5*vdd} 280u {0.5*vdd} 280.01u {0.75*vdd}
+ 320u {0.75*vdd} 320.01u {0.25*vdd} 360u {0.25*vdd} 360.01u {0.5*vdd} 400u {0.5*vdd} 400.01u {0.75*vdd}
+ 470u {0.75*vdd})
rtestin testin_host testin 1k

.control
save v(ph1) v(tsel0) v(tsel1) v(testin) v(testout) v(xdut.x1) v(vout) v(xdut.x2) v(xdut.o2) v(xdut.vcm)
tran 100n 470u 0 250n
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(ph1) v(tsel0) v(tsel1) v(testin) v(testout) v(xdut.x1) v(vout) v(xdut.x2) v(xdut.o2) v(xdut.vcm)
.endc
.end
