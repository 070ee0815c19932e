* Supply ramp, non-overlapping phases and breakpoints of the benches that run the switches
* in time. The deck sets vdd, period, phase, edge and start first.

* supply ramps up, since the operating point of the whole chip at full supply does not converge,
* and it settles before the first clock edge at 1 us
* The ramp has a corner every 10 ns to hold the time step there. In one straight ramp the step grew
* to 50 ns, and at slow_cold the step that crossed about 0.28 V, where the circuits wake, left a
* state from which no smaller step converged.
vdd vdd 0 pwl(0 0
+ 10n {vdd*1/50} 20n {vdd*2/50} 30n {vdd*3/50} 40n {vdd*4/50} 50n {vdd*5/50}
+ 60n {vdd*6/50} 70n {vdd*7/50} 80n {vdd*8/50} 90n {vdd*9/50} 100n {vdd*10/50}
+ 110n {vdd*11/50} 120n {vdd*12/50} 130n {vdd*13/50} 140n {vdd*14/50} 150n {vdd*15/50}
+ 160n {vdd*16/50} 170n {vdd*17/50} 180n {vdd*18/50} 190n {vdd*19/50} 200n {vdd*20/50}
+ 210n {vdd*21/50} 220n {vdd*22/50} 230n {vdd*23/50} 240n {vdd*24/50} 250n {vdd*25/50}
+ 260n {vdd*26/50} 270n {vdd*27/50} 280n {vdd*28/50} 290n {vdd*29/50} 300n {vdd*30/50}
+ 310n {vdd*31/50} 320n {vdd*32/50} 330n {vdd*33/50} 340n {vdd*34/50} 350n {vdd*35/50}
+ 360n {vdd*36/50} 370n {vdd*37/50} 380n {vdd*38/50} 390n {vdd*39/50} 400n {vdd*40/50}
+ 410n {vdd*41/50} 420n {vdd*42/50} 430n {vdd*43/50} 440n {vdd*44/50} 450n {vdd*45/50}
+ 460n {vdd*46/50} 470n {vdd*47/50} 480n {vdd*48/50} 490n {vdd*49/50} 500n {vdd*50/50})
vss vss 0 0

* non-overlapping phases, 0.2 us gaps, through 50 ohm host drivers
* Each edge has 8 corners, 0.5 ns apart. In switch_charge runs on the clocks of commit 5725092 they held
* the time step at 0.27 ns or less through each edge, at all three corners, where 16 corners held
* it at 0.14 ns for 8% more time points.
* Left free, the step doubled up the edge until one step spanned the first gates' switching, and
* from that state no smaller step converged.
vph1 ph1_host 0 pwl(
+ 0 0 {edge*1/8} {vdd*1/8} {edge*2/8} {vdd*2/8} {edge*3/8} {vdd*3/8} {edge*4/8} {vdd*4/8}
+ {edge*5/8} {vdd*5/8} {edge*6/8} {vdd*6/8} {edge*7/8} {vdd*7/8} {edge*8/8} {vdd*8/8} {phase} {vdd}
+ {phase+edge*1/8} {vdd*7/8} {phase+edge*2/8} {vdd*6/8} {phase+edge*3/8} {vdd*5/8} {phase+edge*4/8} {vdd*4/8}
+ {phase+edge*5/8} {vdd*3/8} {phase+edge*6/8} {vdd*2/8} {phase+edge*7/8} {vdd*1/8} {phase+edge*8/8} {vdd*0/8} {period} 0)
+ r=0 td={start}
vph2 ph2_host 0 pwl(
+ 0 0 {edge*1/8} {vdd*1/8} {edge*2/8} {vdd*2/8} {edge*3/8} {vdd*3/8} {edge*4/8} {vdd*4/8}
+ {edge*5/8} {vdd*5/8} {edge*6/8} {vdd*6/8} {edge*7/8} {vdd*7/8} {edge*8/8} {vdd*8/8} {phase} {vdd}
+ {phase+edge*1/8} {vdd*7/8} {phase+edge*2/8} {vdd*6/8} {phase+edge*3/8} {vdd*5/8} {phase+edge*4/8} {vdd*4/8}
+ {phase+edge*5/8} {vdd*3/8} {phase+edge*6/8} {vdd*2/8} {phase+edge*7/8} {vdd*1/8} {phase+edge*8/8} {vdd*0/8} {period} 0)
+ r=0 td={start+period/2}
rph1 ph1_host ph1 50
rph2 ph2_host ph2 50
* pad, ESD and wiring of each clock pin
cph1 ph1 0 1p
cph2 ph2 0 1p

* Breakpoints. ngspice 45 retries a failed step from its failed Newton iterate, so a step that
* lands on a clock edge after a run of growing trapezoidal steps, or one that spans the opening of
* a node or signal line or the chopper flip, can leave no smaller step that converges. A corner 10 ns
* before each phase starts gives a fresh start there. Corners every 0.5 ns hold the step near
* 0.2 ns through a window around each node line's opening (11.7 to 12.3, 14.8 to 15.4 and 20.0 to
* 20.9 ns after its phase falls at fast_hot, typical and slow_cold in the edges bench), each signal
* line's opening (23.2, 29.3 and 39.1 ns) and the chopper flip (33.5, 43.7 and 58.4 ns after PH2
* falls, and up to 2 ns earlier in the running filter).
.param ph1_fall={phase+edge/2}
.param ph2_fall={period/2+phase+edge/2}
vbreak breakpoints 0 pwl(0 0 {ph1_fall+11.5n} 0 {ph1_fall+12n} 0 {ph1_fall+12.5n} 0 {ph1_fall+14.5n} 0 {ph1_fall+15n} 0
+ {ph1_fall+15.5n} 0 {ph1_fall+19.5n} 0 {ph1_fall+20n} 0 {ph1_fall+20.5n} 0 {ph1_fall+21n} 0
+ {ph1_fall+21.5n} 0 {ph1_fall+22n} 0 {ph1_fall+22.5n} 0
+ {ph1_fall+23n} 0 {ph1_fall+23.5n} 0 {ph1_fall+24n} 0 {ph1_fall+28n} 0 {ph1_fall+28.5n} 0
+ {ph1_fall+29n} 0 {ph1_fall+29.5n} 0 {ph1_fall+30n} 0 {ph1_fall+30.5n} 0 {ph1_fall+37.5n} 0
+ {ph1_fall+38n} 0 {ph1_fall+38.5n} 0 {ph1_fall+39n} 0 {ph1_fall+39.5n} 0 {ph1_fall+40n} 0
+ {period/2-10n} 0 {ph2_fall+11.5n} 0 {ph2_fall+12n} 0 {ph2_fall+12.5n} 0 {ph2_fall+14.5n} 0 {ph2_fall+15n} 0
+ {ph2_fall+15.5n} 0 {ph2_fall+19.5n} 0 {ph2_fall+20n} 0 {ph2_fall+20.5n} 0 {ph2_fall+21n} 0
+ {ph2_fall+21.5n} 0 {ph2_fall+22n} 0 {ph2_fall+22.5n} 0 {ph2_fall+23n} 0
+ {ph2_fall+23.5n} 0 {ph2_fall+24n} 0 {ph2_fall+28n} 0 {ph2_fall+28.5n} 0 {ph2_fall+29n} 0
+ {ph2_fall+29.5n} 0 {ph2_fall+30n} 0 {ph2_fall+30.5n} 0 {ph2_fall+31n} 0 {ph2_fall+31.5n} 0
+ {ph2_fall+32n} 0 {ph2_fall+32.5n} 0 {ph2_fall+33n} 0 {ph2_fall+33.5n} 0 {ph2_fall+34n} 0
+ {ph2_fall+34.5n} 0 {ph2_fall+35n} 0 {ph2_fall+37.5n} 0 {ph2_fall+38n} 0 {ph2_fall+38.5n} 0
+ {ph2_fall+39n} 0 {ph2_fall+39.5n} 0 {ph2_fall+40n} 0 {ph2_fall+40.5n} 0 {ph2_fall+41n} 0
+ {ph2_fall+41.5n} 0 {ph2_fall+42n} 0 {ph2_fall+42.5n} 0 {ph2_fall+43n} 0 {ph2_fall+43.5n} 0
+ {ph2_fall+44n} 0 {ph2_fall+44.5n} 0 {ph2_fall+45n} 0 {ph2_fall+52n} 0 {ph2_fall+52.5n} 0
+ {ph2_fall+53n} 0 {ph2_fall+53.5n} 0 {ph2_fall+54n} 0 {ph2_fall+54.5n} 0 {ph2_fall+55n} 0
+ {ph2_fall+55.5n} 0 {ph2_fall+56n} 0 {ph2_fall+56.5n} 0 {ph2_fall+57n} 0 {ph2_fall+57.5n} 0
+ {ph2_fall+58n} 0 {ph2_fall+58.5n} 0 {ph2_fall+59n} 0 {ph2_fall+59.5n} 0 {period-10n} 0
+ {period} 0) r=0 td={start}
rbreak breakpoints 0 1meg
