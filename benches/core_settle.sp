UGA2 settling in PH2 inside the drawn section
.include ../spice/bias.sp
.include ../spice/vcmbuf.sp
.include ../spice/phdrv.sp
.include ../spice/tg.sp
.include ../spice/tmux.sp
.param vdd=1.2
.param period=5u phase=2.3u edge=4n start=1u
.param vcm={vdd/2}
* A sampled o1 step of 0.5/0.8 V steps o2 by about 0.5 V in PH2 with the capacitors of commit 3e680ee.
* The factor follows C4/C5, so it changes when the capacitors are solved again.
.param step={0.5/0.8}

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

* The test control's outputs through the impedance of a small standard cell. The section is
* parked for the first period and runs from its PH2 end, where chop starts to toggle.
vchop chop_gate 0 pulse(0 {vdd} {start+period/2+phase+0.3n} 0.2n 0.2n {period-0.2n} {2*period})
vrun run_gate 0 pwl(0 0 {start+period/2+phase+0.3n} 0 {start+period/2+phase+0.5n} {vdd})
vclear clear_gate 0 pwl(0 0 0.5u {vdd} {start+period/2+phase+0.3n} {vdd} {start+period/2+phase+0.5n} 0)
rchop chop_gate chop 2k
rrun run_gate run 2k
rclear clear_gate clear 2k

* o1 changes in the middle of PH2, low, high, low, low, high, low for the six running periods,
* so the steps go up and down in both chop states
vo1 o1_host 0 pwl(0 0 0.5u {vcm} 4.5u {vcm} 4.51u {vcm-step/2} 9.5u {vcm-step/2} 9.51u {vcm+step/2}
+ 14.5u {vcm+step/2} 14.51u {vcm-step/2} 24.5u {vcm-step/2} 24.51u {vcm+step/2}
+ 29.5u {vcm+step/2} 29.51u {vcm-step/2})
vvin vin_host 0 pwl(0 0 0.5u {vcm})
ro1 o1_host o1 1k
rvin vin_host vin 1k

xbias ib_uga1 ib_uga2 ib_vcm vcm_raw vdd vss bias
xvcm vcm_raw vcm ib_vcm vdd vss vcmbuf
xphdrv ph1 ph2 chop run clear p1 p1_b p1n p1n_b p1e p1e_b p2 p2_b p2n p2n_b p2e p2e_b pb ch ch_b vdd vss phdrv
xcda2 o1 x2 inn o2 vin vcm testin vss vdd p1 p1_b p1n p1n_b p1e p1e_b p2 p2_b p2n p2n_b p2e p2e_b pb ch ch_b ib_uga2 vdd vss cda2

* UGA2's feedback and test paths from the test multiplexer, in filter mode
xloop testout inn o2 vss vdd vdd vss tmux_uga

* UGA1's bias input, and the host loads
Xpref1 ib_uga1 ib_uga1 vdd vdd sg13_lv_pmos w=10u l=2u as=3p ad=3p ps=20.6u pd=20.6u
ctestout testout 0 10p
rtestout testout 0 1meg
vtestin testin_host 0 pwl(0 0 0.5u {vdd/2})
rtestin testin_host testin 1k

.control
set num_threads=1
save v(ph2) v(o2) v(xcda2.t2) v(xcda2.c5_bottom)
tran 2n 35.85u 0
* C5 carries the charge in PH2, between UGA2's input and output
let c5 = v(xcda2.t2) - v(xcda2.c5_bottom)
set wr_singlescale
set wr_vecnames
wrdata core_settle.txt v(ph2) c5 v(o2)
.endc
.end
