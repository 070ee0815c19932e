Docub switch charge left on the input nodes at each phase end
.include ../spice/cda1.sp
.include ../spice/cda2.sp
.include ../spice/wires.sp
.param vdd=1.2
.param period=5u phase=2.3u edge=4n start=2u
* level changes in the middle of PH2, where neither section samples its bench input
.param change={start+3.65u}

.include clocks.sp

* Chop at fs/2, changing at the PH2 falling edge. It skips one change in the middle of each
* six-period level, so that each sign of the alternating o1 meets both chop states. The times
* are written out for start = 2 us and period = 5 us.
vchop_pattern chop_pattern 0 pwl(
+ 0.000u 1 6.800u 1 6.804u 0 11.800u 0 11.804u 1 16.800u 1 16.804u 0 21.800u 0 21.804u 1 31.800u 1
+ 31.804u 0 36.800u 0 36.804u 1 41.800u 1 41.804u 0 46.800u 0 46.804u 1 51.800u 1 51.804u 0
+ 61.800u 0 61.804u 1 66.800u 1 66.804u 0 71.800u 0 71.804u 1 76.800u 1 76.804u 0 81.800u 0
+ 81.804u 1 91.800u 1 91.804u 0 96.800u 0 96.804u 1 101.800u 1 101.804u 0 106.800u 0 106.804u 1
+ 111.800u 1 111.804u 0 121.800u 0 121.804u 1 126.800u 1 126.804u 0 131.800u 0 131.804u 1 136.800u 1
+ 136.804u 0 141.800u 0 141.804u 1 151.800u 1 151.804u 0 156.800u 0 156.804u 1
+ )
bchop chop_host 0 v = v(vdd)*v(chop_pattern)
rchop chop_host chop 1k

* parked at rest until the first PH1
vclear_pattern clear_pattern 0 pwl(0 1 1.5u 1 1.504u 0)
bclear clear_host 0 v = v(vdd)*v(clear_pattern)
rclear clear_host clear 1k
rrun vdd run 1k

xphdrv ph1 ph2 chop run clear p1 p1_b p1n p1n_b p1e p1e_b p2 p2_b p2n p2n_b p2e p2e_b pb ch ch_b vdd vss phdrv
xbias ib_uga1 ib_uga2 ib_vcm vcm_raw vdd vss bias
xvcm vcm_raw vcm ib_vcm vdd vss vcmbuf

* Section 1 with o2 from the bench, held for six periods a level. x1 at both phase ends is
* about 2.9 (o2 - VCM), so the levels put x1 at VDD/2 + (-2 -1 0 1 2) VDD/8.
.param step1={vdd/8/2.9}
vlevel1 level1 0 pwl(0 {-2*step1} {change+7*period} {-2*step1} {change+7*period+10n} {-step1}
+ {change+13*period} {-step1} {change+13*period+10n} 0 {change+19*period} 0 {change+19*period+10n} {step1}
+ {change+25*period} {step1} {change+25*period+10n} {2*step1})
bo2 o2_host 0 v = v(vdd)/2 + v(level1)*v(vdd)/{vdd}
ro2 o2_host o2_bench 100
xcda1 vin x1 inn1 o1 o2_bench vcm p1 p1_b p1n p1n_b p1e p1e_b p2 p2_b p2n p2n_b p2e p2e_b pb ch ch_b ib_uga1 vdd vss cda1

* Section 2 with o1 from the bench, alternating in sign from one period to the next, so that x2
* reaches about -0.97 (o1 - VCM) at the end of PH2 and +0.99 (o1 - VCM) at the end of PH1.
* The amplitudes put x2 at VDD/2 + (0 1 2 3 4) VDD/16 of either sign.
.param step2={vdd/16/0.97}
vlevel2 level2 0 pwl(0 0 {change+7*period} 0 {change+7*period+10n} {step2}
+ {change+13*period} {step2} {change+13*period+10n} {2*step2} {change+19*period} {2*step2}
+ {change+19*period+10n} {3*step2} {change+25*period} {3*step2} {change+25*period+10n} {4*step2})
vsign sign 0 pulse(1 -1 {change} 10n 10n {period-10n} {2*period})
bo1 o1_host 0 v = v(vdd)/2 + v(level2)*v(sign)*v(vdd)/{vdd}
ro1 o1_host o1_bench 100
xcda2 o1_bench x2 inn2 o2 vin vcm testin test2 test2_b p1 p1_b p1n p1n_b p1e p1e_b p2 p2_b p2n p2n_b p2e p2e_b pb ch ch_b ib_uga2 vdd vss cda2

* VIN at mid-supply from the pickup's 1 kohm
bvin vin_host 0 v = v(vdd)/2
rvin vin_host vin 1k

* test multiplexer off, with the tester's pins
xtmux testin testout vcm x1 inn1 o1 inn2 o2 test1 test2 test2_b observe vdd vss tmux
btestin testin_host 0 v = v(vdd)/2
rtestin testin_host testin 10k
ctestout testout 0 10p
rtestout testout 0 1meg
rtest1 test1 vss 10k
rtest2 test2 vss 10k
robserve observe vss 10k

.control
set num_threads=1
save v(ph1) v(ph2) v(chop) v(vcm) v(x1) v(x2)
+ v(xcda1.c1_top) v(xcda1.c1_bottom) v(xcda1.cs1_top) v(xcda1.cs1_bottom) v(xcda1.co1_top)
+ v(xcda1.c3_top) v(xcda1.c3_bottom)
+ v(xcda2.c4_top) v(xcda2.c4_bottom) v(xcda2.cs2_top) v(xcda2.cs2_bottom) v(xcda2.t2)
+ v(xcda2.c5_bottom) v(xcda2.c6_bottom)
tran 20n 162u 0 100n
set wr_singlescale
set wr_vecnames
wrdata switch_charge.txt v(ph1) v(ph2) v(chop) v(vcm) v(x1) v(x2)
+ v(xcda1.c1_top) v(xcda1.c1_bottom) v(xcda1.cs1_top) v(xcda1.cs1_bottom) v(xcda1.co1_top)
+ v(xcda1.c3_top) v(xcda1.c3_bottom)
+ v(xcda2.c4_top) v(xcda2.c4_bottom) v(xcda2.cs2_top) v(xcda2.cs2_bottom) v(xcda2.t2)
+ v(xcda2.c5_bottom) v(xcda2.c6_bottom)
.endc
.end
