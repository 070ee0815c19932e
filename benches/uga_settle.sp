UGA1 and UGA2 settling in PH2 inside their own sections
.include ../spice/cda1.sp
.include ../spice/cda2.sp
.include ../spice/wires.sp
.include ../spice/tmux.sp
.param vdd=1.2
.param period=5u phase=2.3u edge=4n start=1u
.param vcm={vdd/2}
* Sampled inputs that step each output by about 0.5 V in PH2 with the capacitors of commit 3e680ee: o2 by
* 0.5/3.4 V for UGA1, o1 by 0.5/0.8 V for UGA2. The factors follow the capacitor ratios, so they change when
* the capacitors are solved again.
.param step1={0.5/3.4} step2={0.5/0.8}

* supply ramps up before the first clock edge
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0

* non-overlapping phases through 50 ohm host drivers and the pin capacitance
vph1 ph1_host 0 pulse(0 {vdd} {start} {edge} {edge} {phase-edge} {period})
vph2 ph2_host 0 pulse(0 {vdd} {start+period/2} {edge} {edge} {phase-edge} {period})
rph1 ph1_host ph1 50
rph2 ph2_host ph2 50
cph1 ph1 0 1p
cph2 ph2 0 1p

* The test control's outputs through the impedance of a small standard cell. The sections are
* parked for the first period and run from its PH2 end, where chop starts to toggle.
vchop chop_gate 0 pulse(0 {vdd} {start+period/2+phase+0.3n} 0.2n 0.2n {period-0.2n} {2*period})
vrun run_gate 0 pwl(0 0 {start+period/2+phase+0.3n} 0 {start+period/2+phase+0.5n} {vdd})
vclear clear_gate 0 pwl(0 0 0.5u {vdd} {start+period/2+phase+0.3n} {vdd} {start+period/2+phase+0.5n} 0)
rchop chop_gate chop 2k
rrun run_gate run 2k
rclear clear_gate clear 2k

* Sampled inputs change in the middle of PH2, low, high, low, low, high, low for the six
* running periods. The steps then go up and down in both chop states.
vo2 o2_host 0 pwl(0 0 0.5u {vcm} 4.5u {vcm} 4.51u {vcm-step1/2} 9.5u {vcm-step1/2} 9.51u {vcm+step1/2}
+ 14.5u {vcm+step1/2} 14.51u {vcm-step1/2} 24.5u {vcm-step1/2} 24.51u {vcm+step1/2}
+ 29.5u {vcm+step1/2} 29.51u {vcm-step1/2})
vo1 o1_host 0 pwl(0 0 0.5u {vcm} 4.5u {vcm} 4.51u {vcm-step2/2} 9.5u {vcm-step2/2} 9.51u {vcm+step2/2}
+ 14.5u {vcm+step2/2} 14.51u {vcm-step2/2} 24.5u {vcm-step2/2} 24.51u {vcm+step2/2}
+ 29.5u {vcm+step2/2} 29.51u {vcm-step2/2})
vvin vin_host 0 pwl(0 0 0.5u {vcm})
ro2 o2_host o2_in 1k
ro1 o1_host o1_in 1k
rvin1 vin_host vin1 1k
rvin2 vin_host vin2 1k

xbias ib_uga1 ib_uga2 ib_vcm vcm_raw vdd vss bias
xvcm vcm_raw vcm ib_vcm vdd vss vcmbuf
xphdrv ph1 ph2 chop run clear p1 p1_b p1n p1n_b p1e p1e_b p2 p2_b p2n p2n_b p2e p2e_b pb ch ch_b vdd vss phdrv
xcda1 vin1 x1 inn1 o1 o2_in vcm p1 p1_b p1n p1n_b p1e p1e_b p2 p2_b p2n p2n_b p2e p2e_b pb ch ch_b ib_uga1 vdd vss cda1
xcda2 o1_in x2 inn2 o2 vin2 vcm testin vss test2_b p1 p1_b p1n p1n_b p1e p1e_b p2 p2_b p2n p2n_b p2e p2e_b pb ch ch_b ib_uga2 vdd vss cda2
xtmux testin testout vcm x1 inn1 o1 inn2 o2 vss vss test2_b vss vdd vss tmux

* host loads and the test input at mid-supply
cvout o1 0 2p
ctestout testout 0 10p
rtestout testout 0 1meg
vtestin testin_host 0 pwl(0 0 0.5u {vdd/2})
rtestin testin_host testin 1k

.control
set num_threads=1
save v(ph2) v(o1) v(o2) v(xcda1.c3_top) v(xcda1.c3_bottom) v(xcda2.t2) v(xcda2.c5_bottom)
tran 2n 35.85u 0
* C3 and C5 carry the charge in PH2, each between its UGA's input and output
let c3 = v(xcda1.c3_top) - v(xcda1.c3_bottom)
let c5 = v(xcda2.t2) - v(xcda2.c5_bottom)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(ph2) c3 v(o1) c5 v(o2)
.endc
.end
