# Design failures

Each entry is a failure met while designing, with its cause and the fix we made.

## UGA

**Follower gain above 1.000.** With the mirror at the folding stage, the mirror current changed threefold with the input level, and the NMOS cascodes (gm/gds of about 35) passed that asymmetry to the pair drains. The follower gain reached 1.013. We added current switches on each tail, so a pair that leaves its common-mode range hands its current to them and the summing currents no longer depend on the level.

**Cascode mismatch left unchopped.** With the output chopper at the folding nodes, the cascodes' mismatch stayed outside the chopper. The chopper now swaps the cascode drains.

**Cascodes in triode at typical and fast_hot.** The cascode bias diodes were too narrow and left 40 to 190 mV too little headroom. We widened them and raised the mirror VGS. The NMOS side is still marginal at fast_hot.

**Input chopper loading inp.** The first chopper gates added about 40 fF that the follower does not bootstrap. They are now 0.3/0.4 and 0.6/0.4 um.

**Input capacitance over the swing.** The uga_cin bench read a spread of 22.19 fF at typical against the 8 fF budget, and about 40 fF at VCM, in the sign-off run of the last capacitors. Most of it was the gate capacitance of the 6 um2 input devices, which leaves inp as each pair turns off, and the 0.6 um chopper PMOS devices. We cut the PMOS pair to 1.8/0.65 um, the NMOS pair to 2.1/1.4 um and the chopper PMOS devices to 0.4 um, and lengthened the summing stage's bottom sources to 2.2/4 um, since their mismatch now weighs more against the smaller pairs. In single-bench runs on the schematic the spread reads 4.50, 5.38 and 5.05 fF at typical, slow_cold and fast_hot, the worst settling 1.089 us at slow_cold and the worst phase margin 54.59 degrees at fast_hot. The node_step bench reads 19 to 28 fF less on each input node at the corners. In the sign-off run of commit fa1dd00 the untrimmed offset sigma reads 3.215 mV against 3.847 mV before, and the gain of the 800 mismatch samples 0.98824 to 1.0046 against 0.98475 to 1.006.

**Gain above 1.000 under mismatch.** In nine seeds at slow_cold, the mean of the two chop states exceeded 1.000 at some level by 0.00007 to 0.0016. Chopping cancels the pair-to-pair step only to first order, and the two chop states take over at levels about one offset apart. This is open and stands on the pending list.

**Operating point of the mismatch runs at -40 C.** In 14 of 40 mismatch samples of uga_dc at slow_cold, ngspice reached the operating point only through its transient fallback. The bias block and the UGA each converge alone in all 40 samples, a VDD sweep up and back shows no second state, and the start-up device sits at a VGS of about -0.35 V in the running state, so the circuit has one operating point. The trouble is numerical. Newton's first step from the all-zero start gives NaN, gmin stepping stalls near 1e-8 S and source stepping near 4% of the supplies. A nodeset on one node, rshunt, KLU or another pivot threshold only moved the failures to other samples. Where a sample ran both ways, the offset agreed within 0.5 uV and the judged gain within 2e-6, so the bench is unchanged. In the first fixed-seed sample at ss -40 C, which falls back at 1.08 V, the same netlist and seed reached the operating point directly at 1.2 V. Source stepping stalls near 4% of the supplies, where every device is far below threshold and at -40 C carries almost no current, so we take the cause to be a Jacobian that only gmin holds at that step. We have not shown this device by device.

**UGA1 settling in PH2 at slow_cold.** Stepped inside its own section, with C3 between x1 and o1, UGA1 settled to 0.1% in 1.63 us against the 1.5 us limit. The settling was exponential, not slewing. At 1.08 V, slow and cold, both ends of the 0.5 V step lie where only one input pair conducts, so the UGA runs on half its gm, and the C3 feedback stretches that time constant about 3.9 times. The down-step near 0.29 V was slowest. We reduced the Miller capacitors from 26 to 22 um and doubled the C3 switches between its bottom plate and o1. The worst figure is now 1.14 us, and the worst loop phase margin 54.7 degrees (UGA1 in PH1 at fast_hot). A 20 um Miller capacitor gave 0.92 us but only 50.8 degrees.

**Gain window at 105 C and under mismatch.** uga_dc at 1.08 V in 20 fixed-seed samples read a chopped mean gain of 0.99727 to 1.00184 at ss -40 C, 0.9968 to 1.0018 at ff -40 C, 0.98475 to 1.0018 at ff 105 C and 0.99767 to 1.0005 at ss 105 C. Without mismatch the gain at ff 105 C climbs from 0.9889 at 0.15 V to 1.0016 near 0.65 V and falls to 0.9995 at 0.93 V, while at -40 C it stays within 0.9998 to 1.0001. An operating-point probe at ff 105 C found the summing stage's top sources 83 mV from VDD, in triode. Between VDD and the output PMOS gate there are only about 0.26 V for the top source and the cascode, so the first stage's gain collapses there, and the level dependence of the class-AB gate voltages reaches the input. The source resistance plays no part (the same error with 1 ohm). We tried three changes against the ff 105 C sweep without mismatch. Cascodes of 2 um instead of 1 um read 0.98824 to 1.00175. A lower cascode gate (its diode at 2/4, 1/4 and 1/8 um instead of 2/2 um) pushed the cascodes into triode and read up to 1.048, 1.175 and 1.208. Output PMOS devices and their replica of 1 um instead of 0.5 um read 0.98851 to 1.00143. None moved the row, so the UGA is unchanged and the uga_gain row stays pending. The next revision needs a summing stage that fits the 1.08 V, 105 C stack, such as a lower class-AB PMOS gate or a gain-boosted top source.

**One-state offset at the ends of the range.** uga_dc read the untrimmed offset at mid-supply alone. At 0.15 V, where the PMOS pair works alone, the one-state offset sigma read 4.97 mV in 200 samples at ff, 1.08 V, -40 C, and 3.52 mV at VDD - 0.15 V. A DC run with a 1 mV source in series with each gate and a 1 nA source across each channel, weighted by the kit's mismatch parameters, predicted 5.03 mV at 0.15 V. It splits into the PMOS pair (2.91 mV), the NMOS current switches (2.94 mV), which carry the whole NMOS tail there and divide it between the folding nodes, the summing stage's bottom sources (2.80 mV) and its top sources (0.63 mV). The same run read 4.7 to 4.9 mV at the other three conditions. The pair stays as the input capacitance budget sets it. The current switches work in weak inversion, so we grew them at their W/L to 12/8 um, and the bottom sources to 4.4/8 um, at the W/L that the saturation voltage at ff 105 C allows. Four times the gate area on the mirror node cost 8 degrees of phase margin at fast_hot. Wider NMOS output devices with a wider replica took the margin back, but lowered gate_n to 0.26 V at ff, 1.08 V, 105 C, where the NMOS cascodes went into triode and the follower read 0.960 to 1.035 without mismatch. Splitting each bottom source into a mirror part and a fixed part cost 3.7 degrees. Triode devices in series with the Miller capacitors (PMOS 1/0.5 um on VSS, NMOS 0.5/1 um on VDD, 11 to 55 kohm over the corners) add a zero that took the margin back, but UGA1's settling grew to 1.515 us at slow_cold, so the Miller capacitors went from 22 to 20 um. In the sign-off run of commit a181063 the one-state offset sigma reads at most 3.325 mV at 0.15 V and 3.341 mV at VDD - 0.15 V in the 800 samples, UGA1's settling 1.247 us at slow_cold, the worst phase margin 55.92 degrees at fast_hot and the input capacitance spread at most 5.61 fF, as in single-bench runs on commit 1cc365a. The chopped gain near VCM fell by 0.00003 to 0.00006, which the sizing request took. uga_dc now prints the offset at both ends of its sweep. The larger current switches raise the input capacitance spread by about 0.5 fF at the 105 C crossings (record of crossings). Switches of 6/4 um would add 0.37 fF at fast_hot_low and none at slow_hot, for twice the switches' offset.

**Compensation zero moved the poles.** In the sign-off run of commit dfc6175, on capacitors solved for the new gains, the ring read 9.663 kHz and Q = 5.388 at typical, 1.2% below its row's floor after 9.782 kHz and 5.526 before, and 0.9 and 1.3% lower at slow_cold and fast_hot. Single-bench rings at typical placed the cause. The old UGA on the new capacitors read 9.771 kHz and the new UGA on the old capacitors 9.674 kHz. The new UGA without the triode devices read 9.801 kHz, while the old bottom sources or the old current switches left it at 9.663 and 9.631 kHz. The charge equations do not see it. The switch_charge bench's terms with the new UGA move their f0 by -0.05%, the lower UGA gain by less than 0.1%, and the wiring of the redrawn cda2 by less than 0.2 fF on any net. So the zero acts on the islands through a charge that the bench terms do not hold, which we have not found. We fitted the remainders again to that ring with the same run's switch-charge terms (x1 from -25.1 to -40.0 fF, x2 from 57.9 to 49.1 fF), moved the corners' switch-charge terms by the same change at typical, held the target gain, since the carrier fit of that run reads an unsettled record, and solved the capacitors again. In the sign-off run of commit a181063 the ring reads 9.842 kHz and Q = 5.376 at typical, 9.120 kHz and 5.878 at slow_cold and 10.528 kHz and 4.917 at fast_hot.


## VCM buffer

**Phase margin of 37 degrees** with the 38 pF switched load. We added 2 pF Miller capacitors and the full output stage, which gives 59 to 64 degrees.

## Bias

**Mirror ratio.** One 10 um output device copying a 2 um reference gave 7.3 times the current instead of 5, because narrow devices have another threshold in weak inversion. We repeat unit fingers now.

**Output compliance.** Plain 4 um NMOS outputs moved by 9% between 0.3 and 0.9 V at the pin, an Early voltage of about 3 V. Self-cascode units (2/4 under 12/2) hold within 1%.

**Slow start.** Without the start-up circuit the core still started at typical and fast from supply coupling, but took 94 us on the fast ramp at slow_cold. With the start-up it takes 1.3 us. The planted fault startup_kick_gate keeps this case.

## Test multiplexer

**Test-mode phase margin of 44 to 47 degrees** near the rails at slow_cold, with local feedback alone (1 pF and 100 kohm) and a two-unit force gate, because near the rails the gate is strong enough that the 10 pF load loads the UGA output. A 5.2 kohm rppd in series with the force gate raised the margin above 66 degrees with a stand-in amplifier.

## Switches and phase driver

**Switch charge on the input nodes.** With every switch of a phase opening at once, x1 jumped by 64 mV when the PH2 switches opened and by 30 mV when the PH1 switches opened, and the channel charge left on the floating UGA inputs changed with the level. The filter peaked at 1.287 at typical. Each phase now ends in three steps on lines of their own, and the tops of Co2, C5 and C6 are one net joined to x2 by a single half-size gate. Half-size dummies on the node side of the node-line gates cut the jump of x2 at the end of PH2 to about 1 mV across the swing, against 29 mV without them.

**Dummies half defeated by line skew.** The complement line ran one inverter ahead of the true line, so each dummy formed its channel while its switch was still on. The complement's final is now driven through an always-on gate, and the two lines cross mid-supply within 40 ps.

**Released plates still take the signal switches' charge.** Releasing the far plate first does not make the last switch's channel empty into the driven node, because the released plate pair still floats on 20 to 80 fF. In the gap, C3's top jumped by up to 110 mV, and Cs1's and Cs2's tops by up to 259 and 212 mV. We added half-size dummies on the plate side of those signal switches, driven by the complement lines (two on Cs1's top, four on C3's top, one on Cs2's top). The jumps fell to 14, 3 and 38 mV, and the switch_charge bench at typical read a Q spread of 12.9% and an f0 spread of 5.5%, against 19.2% and 6.9% before. Taking one unit off Cs1's o1 switch and two off C3's o2 switch as well read 13.4% and 5.5%, so we kept the full switches. With the three-step phase ends these are the three recorded attempts on the switch-charge budget, which stays open at 12.9% against 4%.

**Own jump of x1 counted at the wrong capacitance.** The largest remaining term is x1's own piece at the end of PH2, where x1 drops by 3 to 15 mV across the swing as the PH2 node line opens. The bench post turned that jump into charge with the request's whole x1 capacitance (256 fF, with the fitted remainder), while in the gap x1 floats on its gap capacitance, 162 fF from the node_cap bench. A charge balance of one island with one switch shows that the charge the charge equations need is the gap capacitance times the jump, less the part of the phase capacitance that leaves with the opened switches times the end level. The post now does this, with the gap capacitances in the sizing request and the fitted remainder counted as capacitance that stays on the node. The slopes of the own pieces become about -31 fF/V at x1 and -14 fF/V at x2, since the channels and far-side terminals that leave with the switches take their charge with them. With this count and the capacitors solved again, the sign-off run of commit 2a9642f read a Q spread of 14.2% and an f0 spread of 4.9% at typical.

**Dummy cell dropped by the sign-off netlister.** Only the cells listed in the configuration are kept, so a separate dummy subcircuit was unknown. Each dummy is now a tg instance with both terminals on the input node.

**Charge read against the wrong level.** C3's top is held at o2 at the end of PH1, so the charge it carries into x1 follows o2. Read against x1 in the bench, where x1 is locked to about 2.9 times o2, it looked like 20 fF/V on x1, which the charge model reads as -2.2% in Q, while in the filter it is +5%. The solver and the bench post now carry that term against o2.

## Whole filter

**No operating point at full supply.** The operating point of the whole chip at 1.2 V failed in gmin and source stepping. The benches now ramp VDD from 0 over 2 us, which is also a start-up test of every block.

**Long start-up ringing.** From power-up the input nodes held arbitrary charge, and VOUT rang between 0.16 and 0.87 V, decaying with the filter's 162 us time constant. The test control now has a clear output, high during reset and until the synchroniser holds TSEL, which holds both VCM phases and the PH2 signal phase on. That puts every plate and both input nodes at VCM without touching VIN, so the filter starts from rest.

**Simulation time.** The first whole-filter run took 2.8 s of CPU for each microsecond, so a 1.5 ms transient would take 70 minutes. The PSP devices dominate, and the test control's eleven registers were 45% of the transistors. We cut the registers to seven by decoding the outputs from the synchroniser, shortened every filter transient to 0.42 ms or less, and fit the decaying start-up mode together with the carrier instead of waiting for it to die out.

**Time step too small.** ngspice stops whole-filter transients with 'timestep too small' at a phase edge. First it struck in every run longer than about 0.15 ms at typical, with the kit's plain standard-cell netlists, which carry no capacitance on the flip-flops' inner nodes. The test control's gate netlist is now .included by the top level, so its kit cells are the benches' own cells and run from their extracted layout (parasitics = "c"), and abstol is 1e-13 instead of 1e-12. A bench input above the ramping supply caused some of the early stops, so the supply now ramps in 0.5 us, before the first clock edge, and every bench input follows it. With the first phase driver the stops remained at fast_hot (20.8 us, the PH2 edge where the filter leaves its parked state) and at slow_cold (38 and 101 us). Among the tolerances we tried on a 30 us run at slow_cold, chgtol = 1e-16 also ran clean but took 2.5 times the time points, and gmin = 1e-10 ran clean, but by our estimate it leaks the floating input nodes by about 0.1% a phase, enough to move Q by about 10%, so we left it out. On the fast_hot stop at 20.8 us, run to 25 us, chgtol = 1e-15 and 1e-16 ran clean (2041 and 3168 time points), while vntol = 1e-7 did not. The next entry gives the settings we use now.

**Time step too small with the three-step phase driver.** With the new phase driver, whose lines switch in about 0.2 ns, gear integration stopped the ring at typical at 143.5 us and the switch_charge bench at 59.5 us, each at a phase edge, whatever chgtol we gave it (1e-15, 1e-16, or rshunt = 1e15). The stops moved with every tolerance and never pointed at one node or device, so we did not find a cause in the circuit. Trapezoidal integration with abstol = 1e-13 and chgtol = 1e-15 ran the ring, the switch_charge bench and uga_settle at typical to their ends. Gear with trtol = 1 and no chgtol also ran the ring, and read 10.437 kHz and Q = 6.340 against 10.441 kHz and 6.357 with trapezoidal integration. reltol stays at 1e-4, because at 1e-3 the carrier gain at typical moved by 0.040 and Q by 0.68, four times a tenth of their windows, for 7 to 9% less CPU time.

**The bench terms alone do not predict the filter's poles.** With the capacitors solved before this change, the transistor ring at typical read 10.441 kHz and Q = 6.357. The charge equations with the node_cap parasitics and the switch_charge terms at typical give 9.921 kHz and Q = 7.95 for the same capacitors. The terms of the largest switch charges are mostly a top plate's parasitic times a jump of 100 to 250 mV in the gap, so they move with that parasitic's estimate. Until the cause is found, the sizing request carries a fitted remainder on each input node (79 fF at x1 and 23 fF at x2) that makes the charge equations give the ring's f0 and Q for those capacitors, and the capacitors are solved again with it. With the own pieces counted at the gap capacitance, the remainders that give the ring's f0 and Q at typical fall to 2.6 fF at x1 and 7.1 fF at x2.

**Bottom line dropped at every PH2 start.** The latch of the bottom line pb was reset by PH2 itself, one gate after PH2 rose, while p2e, which holds pb on through PH2, rose several gates later. The edges bench at typical showed pb falling to -0.03 V at every PH2 start, so the bottom switches of Cs1 and Cs2 opened for a moment just as their tops joined the outputs. The latch is now reset from p2e_b, and pb stays at 1.1999 V through the PH2 start. With trapezoidal integration the sign-off run of commit 48a29f9 had stopped the ring at typical (243.5 us) and slow_cold (160.8 us), the carrier (128.5 us) and testmode (48.5 us) at slow_cold, and the switch_charge bench at slow_cold (101.8 us), all but one on a PH2 rising edge.

**Stops remain.** With the race fixed, trapezoidal integration still stopped the carrier at typical at 248.5 us and the switch_charge bench at typical at 97.0 us. A 6-second reproduction, the carrier at slow_cold with trapezoidal integration, stopped at 183.5 ns in the supply ramp at the same time point with gear, gmin, abstol, chgtol, reltol or itl4 changed, and ran on with pivrel = 0.1, rshunt or xmu changed. On whole runs no setting ran every bench. On the capacitors solved with the plate-side dummies, the carrier at typical stopped at 183.5 us with gear, 243.5 us with trapezoidal integration and 166.0 us with pivrel = 0.1 as well, while the ring at typical ran to its end only with pivrel = 0.1. Gear also stopped the ring, carrier and testmode runs at slow_cold. KLU stopped in the supply ramp.

**Time steps that span a switching event.** The stops come after a run of growing steps. In the supply ramp at slow_cold the step grew to 47 ns, and the step that crossed a VDD of about 0.28 V, where the circuits wake, was the last one accepted: over twelve ramp times from 0.47 to 0.525 us, the stops fell at 0.278 to 0.282 V whatever the tolerances. On the clock edges the step doubled from 35 ps to 0.84 ns up the edge, and the next step, which would span the first gates' switching, failed. From such a state no smaller step converged, even with 50 Newton iterations (itl4 = 50 stopped the carrier at typical at the same 166.001 us). With ngspice's debug output the solution turns NaN in every retry after the last accepted point, so the node that the stop message names is not the cause. We have not found the device whose evaluation gives NaN. Turning off the PSP induced gate noise node in a copy of the kit's model left the stop at the same time point. The filter rig then put a corner every 10 ns in the supply ramp and 16 corners in each clock edge, which held the step at 0.25 ns through the edges (eight corners since, section CI time). On the carrier at slow_cold run to 1 us over twelve ramp times, with rshunt = 1e12, the straight ramp stopped three runs and the ramp with corners none. Without rshunt the straight ramp stopped one. On the ring at slow_cold to 30 us over eight ramp times, the plain edges stopped two runs and the edges with corners none, for about 25% more CPU time. A 20 ns maximum step instead of the corners also stopped none, for 16% more. On the capacitors of commit d01a30b with the corners, the carrier, ring, testmode and THD runs at typical and fast_hot ran to their ends, and the three slow_cold runs still stopped at 128.5, 140.8 and 143.5 us, at PH2 edges. KLU stopped the ring and testmode at slow_cold at 63.5 and 128.5 us. On the capacitors solved again, plain trapezoidal integration stopped the testmode run at typical at 75.84 us, 42 ns after PH2 fell, where the chopper flips. With xmu = 0.4 every typical run ran to its end, the ring read 10.001 kHz and Q = 5.074 against 10.001 kHz and 5.083, and the carrier 0.9829 against 0.9822. The testmode run at fast_hot then stopped at 243.5 us, and the slow_cold carrier, ring and testmode runs at 128.5, 148.5 and 155.86 us. The carrier at slow_cold stopped at 128.5 us with trapezoidal integration with and without xmu, so that stop is tied to the circuit's state there, not to the integration.

**Test control in Icarus.** As kit cells on transistors the test control cost the filter runs about 1.8 times their CPU time. The filter benches now run its RTL in Icarus through ngspice's d_cosim, and each of its six outputs enters the analog core through a kit buffer (sg13g2_buf_1, with its extracted capacitance) at the corner's supply. A wrapper delays the reset into the RTL by 1 ns, since d_cosim sets its inputs before the always blocks wait and a reset held low from time 0 is never seen. xtrtol is set to 7, because an XSPICE device otherwise lowers trtol to 1 for the whole circuit. A check run of the filter to 85 us at typical, with TSEL stepped from 00 through 01 and 10 to 11, showed the sequence below. At typical the carrier then read 0.9825 and the ring 9.999 kHz and Q = 5.051, against 0.9829, 10.001 kHz and 5.074 with the kit cells.

| Signal | Seen |
|---|---|
| chop | low through reset, toggling at every PH2 end from 15.8 us, the first after RST_N rose at 15 us |
| clear, run | clear high from the ramp until 20.8 us, where run rose |
| test1, test2, observe | each high from the second PH2 end after its TSEL code was set (45.8, 60.8 and 75.8 us), with run low |
| ch in phdrv | flipping 41 to 44 ns after each PH2 end while the filter ran, and 2.5 ns after it in test mode |

**Step landing on the PH2 edge.** With the test control in Icarus the carrier at slow_cold ran to its end, but the ring at slow_cold still stopped at 148.5 us, on the first corner of a PH2 rising edge. Its steps had grown from 0.02 ns, where the PH1 signal line opened at 148.341 us, to 36 ns, and the step that landed on the edge was the last one accepted. PH2 has risen by only 68 mV at the edge's first corner and no gate switches there, so we take the state left by that long trapezoidal step to be the trouble rather than an event on the edge. The same run to 148.6 us with a breakpoint 10 ns or 40 ns before each phase start passed the edge, for 479 and 492 s of CPU against 464 s to the stop. The filter rig then placed a breakpoint 10 ns before each phase starts, and 3 ns before the chopper flips at each of the three corners (33.5, 43.7 and 58.4 ns after PH2 falls in the edges bench), where the earlier testmode runs at typical and slow_cold had stopped. With them the ring at slow_cold ran to its end (8.939 kHz and Q = 5.810), and so did the testmode runs at slow_cold and fast_hot, which had stopped at 155.86 and 243.5 us. The carrier at typical, which had run to its end without them, then stopped at 285.844 us, 41.8 ns after PH2 fell. In the running filter at typical the chopper flips 41.7 to 43.8 ns after PH2 falls, and after the breakpoint 2 ns earlier the step had grown from 0.35 to 0.76 ns when it reached the flip. With corners every 0.5 ns through a window around the flip at each corner (30 to 35, 39.5 to 45 and 52 to 59.5 ns after PH2 falls), as on the clock edges, the carrier at typical ran to its end (0.9810, 1233 s of CPU against 1175 s without any breakpoint). The THD run at slow_cold then stopped at 153.335 us, 33.3 ns after PH1 fell. Its step had grown from 0.04 ns, where the node line opened at 20 ns, to 2.9 ns, and the next step would have spanned the signal line's opening at 39 ns. The rig now also puts corners every 0.5 ns through a window around each signal line's opening at each corner (21.5 to 24, 28 to 30.5 and 37.5 to 40 ns after either phase falls). The node lines stopped no run until the ring at slow_cold on the capacitors of commit 9b7a5d4, whose step failed 16 ns after PH2 fell, the step before the node line opens at about 20 ns. The rig now also puts corners every 0.5 ns around each node line's opening (11.5 to 12.5, 14.5 to 15.5 and 19.5 to 21 ns after either phase falls), and with them that ring ran to its end (9.120 kHz and Q = 5.878). With these windows the THD and carrier runs at slow_cold ran to their ends (1235 and 1187 s of CPU). The other filter runs were last made with the earlier breakpoints and have not been repeated with the windows. The supply ramp keeps its corner every 10 ns.

**Carrier fit on an unsettled record.** The carrier post fitted the fundamental together with a free decaying mode on the samples from 50 to 360 us. On the capacitors of commit a181063 we ran the carrier at typical to 1.0 ms. Its first 360 us read 1.0125 with that fit, while the mode and the first three harmonics fitted from 250 or 350 us to any end from 0.72 to 1.0 ms read 1.0260 to 1.0300, and the mode held at the ring's pole (9.842 kHz, Q = 5.376) read 1.0276 to 1.0284 from any start up to 450 us to ends of 0.72 and 0.86 ms. At 0.6 Vpp the start-up ring is no single mode, since its pole moves with level, so fits that start earlier or end before 0.7 ms read the gain up to 3% off. A synthetic record with the ring beside the carrier and a second harmonic at -42 dBc shows that a fit without the harmonics also pulls the mode (tests/test_measure.py). The 0.1 Vpp carrier settles sooner and reads 1.0274 to 1.0289 for any fit from 50 to 250 us that ends after 0.5 ms. Both carrier records now run to 0.8 ms, the gain is fitted from 250 us with the mode and the first three harmonics, and the post prints how far the gain moves when the fit starts 100 us later, which a project row holds to 0.2%. On 1.0 ms runs cut to 0.8 ms this reads 1.0297 (a shift of 0.03%) at typical, 0.7945 (0.06%) at slow_cold, 0.8230 (0.06%) in the first mismatch sample at slow_cold (0.7720 and 0.8545 with shifts of 0.34% and 0.50% in the other two, from the sign-off run of commit 514c82a), 0.7156 (0.12%) at fast_hot and 1.0285 (0.002%) at 0.1 Vpp. The longer records cost about 2.2 times the carrier's CPU time. The fitted gain also moves with the record's end. On the typical run of commit 514c82a the fit from 250 us reads 1.0315, 1.0247 and 1.0297 with the record cut at 0.7, 0.75 and 0.8 ms, while the shift stays at 0.13% or less, so the settled figure holds to about 0.7% and not to the 0.2% of the shift row. The 0.1 Vpp record now ends at 0.5 ms, and its fit starts at 100 us. Cut to 0.5 ms, the 0.1 Vpp run of commit 514c82a reads 1.0279 with a shift of 0.02%, against 1.0285 on the whole record.

**Target gain from the settled carrier.** The target gain of 1.0589 came from a compression of 0.944 on the capacitors of commit d01a30b. On the capacitors of commit a181063 the settled carrier at typical reads 1.0297 at 0.6 Vpp and 1.0285 at 0.1 Vpp, and the charge equations with remainders fitted to that ring give 1.0459 at 10 kHz, so docub.calibrate gives a target of 1.0158. We solved the capacitors with it and drew and extracted cda2 again. In single-bench runs the ring read 9.797 kHz and Q = 5.326 at typical, 9.079 kHz and 5.824 at slow_cold and 10.478 kHz and 4.870 at fast_hot, and the carrier 0.9762 at typical and 0.6996 at fast_hot, while the carrier at slow_cold stopped with 'timestep too small' at 0.41 us, in the supply ramp. A target of 1.03 read 0.9963 at typical, with the ring at 9.816 kHz and Q = 5.353. The lower target moves the typical carrier from 0.020 below the row's top to 0.026 above its floor, lowers both corners' carriers, which are still missed, and stops a run, so we left it out and kept 1.0589.

**Carrier gain low after the re-solve.** Solved again with the switch charge and a remainder fitted to the ring, the filter read a carrier gain of 0.9347 at typical, where the charge equations gave 1.000 for the same capacitors. Two causes showed up. The bottom line's drop at every PH2 start had been in the ring that the remainder was fitted to. And the gain falls with the swing: on the same capacitors with the race fixed, the carrier read 0.998 at 0.1 Vpp with trapezoidal integration and 0.933 at 0.6 Vpp with gear, while the ring read 9.950 and 9.944 kHz and Q = 4.942 and 4.928 with the two methods. The level dependence of the switch charge, which the spread rows measure, compresses the gain at the row's swing. We then fitted the remainders to the ring's f0 and to the carrier gain at 0.6 Vpp, but the capacitors solved with them read 0.877 at typical, with the own pieces still counted at the phase capacitance. Counted at the gap capacitance, the charge equations give the ring's Q as well, and the remainders are now fitted to the ring's f0 and Q. On those capacitors the charge equations give 0.928 at the carrier for a small signal against the 0.877 read at 0.6 Vpp, a compression of 0.944, so the target gain is now 1/0.944 = 1.059. Solved with it, the capacitors read 10.001 kHz and Q = 5.083 in the ring and 0.982 at the carrier, against 9.9985 kHz, 5.080 and 1.000 from the charge equations, all with trapezoidal integration.

**Plate-side dummies moved the poles.** A half-size dummy is on while its plate joins the input node and adds 9.55 fF there (tg_cap bench, typical). The dummies on Cs1, C3 and Cs2 moved the ring at typical from 9.944 to 10.686 kHz and the carrier gain to 0.767. The charge equations with these capacitances on the plates and the new switch-charge terms gave 10.71 kHz, so the sizing request now carries them, and the capacitors were solved again.

**Capacitor rest dropped.** A rest below 2% of a unit was left out of the MIM array, which cost C4 1.56 fF (0.055%). In this filter that moves f0 by 0.36% and the carrier gain by 1.2%. Such a rest now goes into the last unit, which is drawn a little larger.


## Corner prediction

**Operating point of the static benches.** The node_cap bench holds the phases static, and its operating point at full supply fails in gmin and source stepping, so ngspice falls back to its transient operating point. Its copy with every switch open leaves the capacitor plates floating on junctions alone, and a run at typical had not finished after 16 CPU minutes. For the corners we read the same capacitances from a 20 mV step in a transient from a supply ramp (node_step), without the open-switch copy, in 18 s at typical and 108 s at fast_hot. The leakage bench also runs as a transient from the supply ramp. With 2 us at each level, UGA2's island in PH2 at slow_cold read -6.7 nA at two levels, a settling tail, while every other reading was a few pA. With 6 us at each level every slow_cold reading stays within 0.05 nA, so the bench now holds each level for 6 us.

**Leakage bench at typical.** At typical the transient takes steps of about 0.3 ns long after the supply has settled. With 6 us at each level the run passed its 30 minutes, and with 3 us it stopped with 'timestep too small' at 20.3 us. The typical leakage in the sizing request comes from node_step instead, from the settled currents before its steps at VCM - 10 mV and VCM + 10 mV, which are 0.01 nA or less. The fast_hot figures come from a run with 2 us at each level, whose currents fall smoothly with the level.

**Leakage counted as capacitance in node_step.** At fast_hot the island's leakage changes by about 0.2 nA over the 20 mV step, which over the 2.5 us window reads as 25 fF. The bench first took off the current before each step, so x1 in PH2 read 43 fF more than with the current at the level the step goes to. It now takes the latter, and the solver carries the leakage slope as its own term.

**Corner prediction at the least unit.** On the capacitors of commit a839339, each corner's own terms give 9.608 kHz and Q = 5.06 at slow_cold and 10.867 kHz and Q = 4.17 at fast_hot, where the ring at fast_hot read 10.788 kHz and Q = 4.187. At fast_hot the MIM corner gives +4.9%, the leakage +5.5% in f0 and -15% in Q, and the UGA gain, 1.00066 near VCM against 1.0001 at typical, -1.1% in f0 and +6.4% in Q. Three attempts followed, the last two in the solver alone.

1. Centring the corners with both sections alike and the unit as it is, with m chosen from 1.4 to 3.0, gives -7.5% and +7.6% with Q from 4.28 to 5.73. These are the capacitors now committed. The ring at typical reads 9.848 kHz and Q = 5.939 on them against the predicted 9.775 kHz and 5.634, so Q leaves the 4.2 to 5.8 row at typical. Benches: node_step, tg_cap, leakage, switch_charge and uga_dc at every corner, and the ring at typical.
2. Letting the scale of section 2 grow gives -2.55% and +2.55% with Q from 4.79 to 5.21 at 3.5 times, m = 2.4 and 140 pF. It loads UGA1 in PH1 and UGA2 about 3.5 times, which the UGAs are not sized for, so we kept section 2 at the scale of section 1. No transistor bench ran on it.
3. Twice the unit, with C3's top-plate terminals doubled and the other switches as now, gives -2.3% and +2.3% with Q from 4.89 to 5.12 at 120 pF, inside the window. It needs the UGA output stages, Miller capacitors and the VCM buffer grown for the doubled load, which we have not done, and the benches at the corners run again on the grown circuits. Holding the UGA gain at fast_hot to its typical value makes the prediction worse (+7.9% and Q = 4.13 at the least unit), since the higher gain at fast_hot now offsets part of the leakage.

## Drawn core

**Wiring of the first layout.** The first cut joined every plate through long Metal3 channel tracks and a Metal4 spine, and its extraction put 490 fF on t2, 386 fF on c4_top, 271 fF on cs2_top and 53 fF on x2, against estimates of 6, 2, 2 and 10 fF. None of it follows the MIM corner. Each top-plate net now takes whole columns of the array with its plates joined on TopMetal1, and the switches on x2 and the top plates stand right above the array, which brought the four nets to about 125, 74, 33 and 22 fF. Most of what is left is the fringe of each unit's TopMetal1 onto its own bottom plate and the substrate.

**Wiring across a capacitor's own plates.** About 20 fF of c4_top's wiring, 7 fF of cs2_top's and 29 fF of t2's run to the capacitor's own bottom plate. Counted as wiring to ground they would have put C4 about 7% wrong in the charge equations. The solver now takes such wiring as part of the capacitor and draws the MIM less it, and `python3 -m docub.wiring` splits the extraction into the two kinds.

**Layout tuned to one capacitor set.** Solved again, the capacitors failed LVS with floating top plates. The script had taken each unit's TopMetal1 to start 0.5 um inside the plate, while the kit's cells vary it from 0.095 to 0.525 um with the unit's size, so the joins ended 5 nm short on the new unit. The new pitch also put column centres off the 5 nm grid, which gave via width errors. The joins now read each unit's own TopMetal1, and the pitch stays on the grid. Four capacitor sets passed DRC and LVS after the change.

**Extracted section off its prediction.** On the capacitors of commit ec5d126 the ring on the extracted cda2 read 10.721 kHz and Q = 7.703 at typical, where the charge equations with the extraction's wiring gave 9.798 kHz and 5.510. The node_step bench at typical on the same capacitors read x2's island 177 fF larger on the extraction than on the schematic in PH1 and 181 fF larger in PH2, while the request's wiring of those islands comes to about 115 and 146 fF. The rest, about 62 and 35 fF, is device capacitance that the schematic does not hold. One piece of it is a 6.2 um2 n-diffusion with 78 um of edge that Magic gives one of x2's dummies. In the charge equations each added fF on x2 moves f0 by about +0.25% and Q by +0.7%, so 40 fF there gives 10.77 kHz and Q = 7.2. The wiring between two switched plates (c4_top to t2, cs2_top and x2, about 14 fF in all) acts as a small switched capacitor of its own rather than as wiring to ground. Taken out of the wiring and switched as its plates are, it moves the prediction at typical from 9.795 to 9.113 kHz and Q from 5.54 to 4.53, so the charge equations with both corrections still fall short of the ring. The solver takes that wiring as wiring to ground for now, and the remainders carry what is not explained. We fitted the two remainders again to the ring on the extraction with the request's switch-charge terms held (x1 -12.5 fF, x2 +44.6 fF, in every corner's table too) and solved the capacitors again, which moved each by less than 1%. On those capacitors (commit e462ed8) the ring reads 9.834 kHz and Q = 5.596 at typical against the predicted 9.793 kHz and 5.530, and 10.743 kHz and 4.494 at fast_hot against 10.840 kHz and 4.452. At slow_cold it reads 8.565 kHz and 7.064 against 9.155 kHz and 5.536. The extraction about doubles the step from typical to slow_cold, from the predicted -6.5% to -12.9% (-10.4% on the capacitors of ec5d126), for a cause not found yet. node_step on the extraction moves x2's part from typical to slow_cold by only +4 fF. Parting C6's bottom plate from UGA2's bias input and class-AB node in the spine (12 and 13 fF before) moved the slow_cold ring by less than 0.001 kHz, so that coupling is not the cause. The switch_charge bench stopped on the extraction with 'timestep too small' 1.6 ns after a PH1 edge, and its post did not read the capacitors' new lines, so it now takes the filter rig's clock edges and breakpoints, and the post reads the wiring across each capacitor's plates with the MIM.

**Carrier gain held by o2's swing.** On the capacitors of commit a370326 the 0.6 Vpp carrier reads 0.9239 at typical while the charge equations give 1.049 for a small signal at 10 kHz. Raising the target gain by that ratio (1.0589 to 1.1358, commit 12351e4) grew the unit to 155.7 fF and left the carrier at 0.9226, with o2 reaching 0.980 V against 0.964 V before, and it moved the ring at typical to 9.716 kHz and Q = 5.406. We took the carrier's gain to be held by UGA2's output swing rather than by the capacitor ratios, and went back to the capacitors of commit a370326. The next entry shows that the swing is not the cause.

**Carrier compression not held by UGA2's swing.** UGA2's output swing does not hold the carrier gain, as the entry above says. A copy of the uga_dc deck at typical, 1.2 V and 27 C without mismatch (commit b5f9230, the UGA as in 6c2cb6d) reads a follower gain of 0.9998 to 1.0002 from 0.2 to 1.05 V, and in the carrier run at typical of the sign-off run of commit 6c2cb6d o2 holds its 0.947 V peak within 0.1 mV over the last 2 us of PH2. We stepped the charge equations one phase at a time on the capacitors of that run, with the remainders fitted again to its ring at typical, where every term held linear gives the solver's 1.051 at 10 kHz, and fitted the carrier as the carrier post does. The transistors read 0.879 for the 0.6 Vpp gain over the 0.1 Vpp gain. The UGA gain following its level gives 0.997, the switch charge of that run's switch_charge bench at each level 0.970, and both 0.968. The decaying mode fitted with the 0.6 Vpp carrier sits at 9.449 kHz and Q = 5.22, against 9.819 kHz and 5.81 at 0.1 Vpp, so poles that move with level detune the carrier. Capacitance that changes with level moves them this way, and the charge equations hold every capacitance fixed. Adding the UGA input capacitance of that run's uga_cin bench at typical (40 fF at VCM, 22 fF at 0.3 V) brings the ratio to 0.947, mostly through x2 below VCM. Adding as well the channels of the gates and dummies that are on at each island, from a copy of the tg_cap deck at typical swept in level (a half-size gate holds 9.5 fF at VCM and 5.1 fF below 0.35 V), brings it to 0.889 if their charge is counted as they close and to 0.921 if also as they open. Neither count gives the fitted mode, so the islands' capacitance against level needs measuring on the drawn circuit before the section is resized. With the UGA's input cut (commit 9deb6dd) the large-step ring moves f0 by only +0.2% (record of crossings), and on the capacitors of commit a181063 the settled carrier reads 1.0297 at 0.6 Vpp and 1.0285 at 0.1 Vpp (section Carrier fit on an unsettled record), so the UGA's input capacitance carried most of the level dependence.

**Slow_cold step carried by x1's island.** We ran copies of the ring deck of the sign-off run of commit 6c2cb6d (extracted cda2) to 80 us at typical and slow_cold with every plate of both sections saved, and applied the charge equations with each corner's own terms to the levels at each phase end. The plates sit at the nets the equations give to within 0.04 fC, and the UGA gains read 1.000038 and 1.000041 at slow_cold, so incomplete settling plays no part. Fed back into the equations as slopes, the island residuals move the slow_cold prediction from 9.155 kHz and Q = 5.54 to 8.78 kHz and 7.7, against the ring's 8.566 kHz and 7.07, and the typical one from 9.793 kHz and 5.53 to 9.85 kHz and 5.9, against 9.836 kHz and 5.60. What slow_cold adds lies on x1's island at both phase ends. It follows the change of x1 through the phase, +42 fF/V into PH1 and +31 fF/V into PH2 against -3 and -10 fF/V at typical, as if the island held about 40 fF less than the equations give, and these terms alone move the prediction to 8.82 kHz and Q = 6.96. x2's residual moves by only +16 to +20 fF/V. A slow_cold copy with charge kicks of 95 fC into x1 and x2 in six phases showed that x1's residual follows mainly its own change rather than x2's level, though with 0.3 fC of scatter, so its size is not pinned. Ammeters in the slow_cold copy put UGA1's input, x1's node-side dummies and the test gate within 3 fF of a node_step copy at slow_cold, whose static islands of x1 agree with the equations within 7 fF. The missing charge therefore lies in x1's node switches, whose channels form and empty every phase, or in the plates behind them, and we have not found the device. The same x1 residual appears with the schematic cda2 at slow_cold, so it does not come from the extraction. That copy's 250 us ring reads 5.413 kHz and Q = 3.958, because the capacitors are solved for the extraction's wiring. The solver needs x1's island as the switching filter sees it at slow_cold, read from a short ring copy like these rather than from a static step.

**Noise budget at the centred design.** With the new UGA input the solver found no unit within its scales of 1.0, 1.02 and 1.05 that met the 1.2 mV noise budget. The least unit meets the budget at the target's f0 and Q, but the design f0 and Q that centre the corners are higher in Q, and at them the least unit gave 1.32 mV at m = 1.5. The noise needs about 1.18 times the least unit, so the scales now run to 1.2. A larger unit always lowers the worst corner a little, so the solver takes the largest scale offered. With it, m = 1.80 and 59.3 pF of MIM against 31.7 pF before, UGA1 settles in 1.323 us at slow_cold against 1.089 us on the old capacitors (single-bench uga_settle run), and UGA2 in its drawn section in 0.662 us (core_settle).

**Node benches at typical.** node_cap and node_step at typical reach their operating point only through ngspice's transient fallback, and with the new UGA input neither had ended after 100 minutes of CPU, where the same benches ended at slow_cold and fast_hot within minutes. The typical node parts and gap capacitances of the new input therefore take the old input's node_cap figures less the mean change that node_step reads between the two inputs at slow_cold and fast_hot (23.69 fF on x1 and 23.71 fF on x2). node_cap at the corners reads gap capacitances on x2 of 158 and 166 fF with the new input, far above the typical entry, and the count of a node's own switch-charge piece moves by about 1 fF/V for each fF of gap, so the corners' switch-charge terms take the typical terms plus each corner's change from typical on the old input until the typical gap is measured.

**Settling benches tied to the capacitor ratios.** The core_settle and uga_settle benches step the other section's output by a fixed amount chosen so that the output under test steps by 0.5 V, which follows the capacitor ratios. On the capacitors of commit 3e680ee, with C4/C5 at 0.61 instead of 0.75, o2 stepped by only 0.29 to 0.45 V. core_settle at slow_cold found no step of 0.4 V, and uga_settle found none at three of the five crossings. o1 now steps by 0.5/0.8 V and o2 by 0.5/3.4 V instead of 0.5/0.97 and 0.5/2.9 V. At 0.5/0.79 V core_settle stopped with 'timestep too small' on the PH2 edge at 8.5 us, so its factor is one that ran to its end rather than one derived. With the new steps uga_settle reads 1.289 us at slow_cold in a single-bench run, against 1.323 us with the old ones.

**Trimmed unit narrower than its join.** On the capacitors of commit 9b7a5d4 the trimmed unit of one capacitor came out 2.02 um wide, and the kit's PCell gives it a TopMetal1 plate of 1.26 um. The joins down its column reached 0.5 um into it from either side, so the plate alone stood between them and the core's DRC failed TM1.a and TM1.b. A join now runs over the whole of a plate whose TopMetal1 is narrower than the join. The extraction's wiring entries stay the same to 0.01 fF.

**UGA2's phase margin on the extraction.** uga_loop broke every loop on the schematic UGA with loads placed by hand, so no loop gain was taken on the drawn UGA2. Opened at its output inside the extracted cda2, with section 1, the test multiplexer and the pin loads around it and the phase lines held, UGA2 read 44.49 degrees in PH1 with the chopper low at fast_hot (47.91 with it high, 49.39 and 52.82 in PH2) in single-bench runs on the layout of commit be6d1d1, against 60.37 with the schematic cda2. The layout script ran a Metal3 track from the pins of every inner net to the spine beside the array, which put 60 to 160 fF of wiring on each of UGA2's inner nodes, 118 fF on the mirror node and 158 fF on the PMOS output gate. UGA2's devices now stand in four rows of their own, the bias above the signal path, ordered so that devices on one inner net stand side by side or one above the other. Nets that stay within those rows keep off the spine, and a Metal4 riser joins their tracks. The mirror node now carries 29 fF and the output gates 34 and 19 fF. In the sign-off run of commit 9606902 UGA2 reads at least 56.54 degrees at fast_hot (PH1, chopper low), 64.84 at typical and 77.22 at slow_cold, against 60.37 at fast_hot with the schematic cda2. Opened at the inverting input instead, the loop in PH2 keeps the positive path from o2 through C5 and C6 to x2, and the opened circuit is unstable by itself, so the loops open at the output as the schematic ones do.

**x2's island after the redraw.** The shorter tracks also took about 70 fF from each of UGA2's input gates, and the input chopper joins one of them to x2 in each state. In a single-bench run on commit 2dc6880 the ring at typical fell from 9.842 to 9.1516 kHz and Q from 5.376 to 4.6977. Fitted to that ring, x2's remainder fell from 49.08 to 14.35 fF and x1's moved from -39.98 to -41.70 fF. Solved again with the target gain held at 1.0589, Cs2 took back about 35 fF, the unit grew from 177.34 to 178.87 fF, and the redrawn section's wiring entries moved by at most 0.26 fF, which a second solve left as it was. In the sign-off run of commit 9606902 the ring reads 9.829 kHz and Q = 5.361 at typical, against the 9.830 kHz and 5.345 that the charge equations give, and 9.177 kHz and 5.856 at slow_cold and 10.442 kHz and 4.857 at fast_hot. The 0.6 Vpp carrier reads 1.0239 at typical, and 0.8256 at slow_cold, 0.7370 at fast_hot and 0.8139 to 0.8516 in the mismatch samples, each of these three nearer its row than before. The mismatch samples' gains now move by 2.09%, 0.98% and 0.73% when their fit starts 100 us later, against 0.06%, 0.34% and 0.50% before.

**Loop command at the deck's supply.** uga_loop's command first put the corner's header ahead of the deck, and the deck's own `.param vdd=1.2` then held at every corner, so its runs at fast_hot and slow_cold ran at 1.2 V, where UGA2 read 47.41 and 59.47 degrees at fast_hot on the old and new layouts. The command now sets the corner's parameters again after the deck's, as signoff does for plain decks, and the schematic loops read as the plain deck did, UGA1 in PH1 at 55.92 degrees at fast_hot.

**Join off the grid between unequal plates.** On the capacitors solved after UGA2's rows were redrawn, two neighbouring plates joined across their columns had TopMetal1 edges 5 nm apart. The join's centre fell halfway between grid points, and snapping both of its edges left it 1.635 um wide, which failed TM1.a. The centre of each join is now snapped before its half-widths are added.

## CI time

**CPU budget.** With the 0.8 ms carrier records, the sign-off run of commit 514c82a took 158 minutes and 923 CPU minutes on a machine that also ran five or six filter runs of ours through its first 95 minutes, and the CI run of that commit, on a machine of its own, did not end within its two hours. signoff starts the runs in the order of the rows, the locked ones first. In that run the carrier's three mismatch samples, then the last project rows, started after the switch_charge, 0.1 Vpp carrier and uga_cin runs. With the rows of the longest runs first among the project rows (commit 4b3fca9) they still started 30 and 40 minutes after the first filter run, behind the test-mode and THD runs. Twice as many simulations as cores (commit 91161f4) started them at once, but that run took 109 minutes and 757 CPU minutes of user time, since a run costs more CPU time while two share a core. By top's count near their ends its 0.8 ms carrier runs took about 68 to 74 CPU minutes each, where at eight runs a time the longest 0.36 ms carrier run of commit a181063 took 24 minutes. The mismatch samples now have a sign-off configuration of their own, which CI runs beside the filter's and the core's, each with as many simulations at a time as the machine has cores. The sign-off run of commit f86e17c took 100 minutes and 747 CPU minutes of user time. In the sign-off run of commit a181063 the whole CI run took 57 minutes, and the filter benches' run folders add up to 356 CPU minutes, the carrier's six runs 135 of them, so the item stands in signoff/pending. The sign-off run of commit fa1dd00 took 55 minutes and 322 CPU minutes. The sign-off run of commit 6c2cb6d took 68 minutes and 405 CPU minutes, the carrier's six runs 159 of them. With the test control in Icarus, the breakpoints of the filter rig and the faster uga_dc, the sign-off run of commit ec5d126 still took 78 minutes and 432 CPU minutes, against 30 minutes and 200 CPU minutes. The carrier alone took 193 CPU minutes in six runs (three corners and three mismatch samples at slow_cold), the 0.1 Vpp carrier 27 and the ring 74, each about 1.5 times its single-bench time on the schematic. reltol = 1e-3 would cut the filter runs by half but moved the carrier gain by 0.024 at typical, so it stays at 1e-4. The switch_charge bench (30 CPU minutes) is to run inside the ring bench once the model takes its terms from there.

**Matrix solver.** On a copy of the ring deck run to 40 us at typical on commit f11f47a, ngspice spent 98.5 s of its 117.5 s of analysis loading the devices, nearly all of it in the PSP model, and 14.1 s factoring and solving the matrix with Sparse 1.3, the solver the benches use. The same run with KLU had not reached its end after 5.4 minutes, so we kept Sparse 1.3.

**Shorter carrier record.** The carrier at typical on commit f11f47a read a gain of 1.0585 from its 0.36 ms record. Fitted on the same run ending at 330 us, it read 1.0798, and ending between 260 and 300 us, with two carrier periods, 0.970 to 1.289, while vout_min and o2_max moved by up to 80 mV. The pole at 10.72 kHz and Q = 7.7 sits close to the carrier and decays over about 230 us, so a shorter fit cannot tell the start-up mode from the carrier, and the THD record keeps its 0.36 ms. The two carrier records have since grown to 0.8 ms (section Whole filter, Carrier fit on an unsettled record). On the 0.6 Vpp records of the sign-off run of commit 514c82a cut to 0.5 ms, the fit from 100 us read the gain up to 1.6% from the whole record's figure at the corners and in the first two mismatch samples. Neither a second free mode, a drift term beside the mode, nor the mode held at the ring's pole (9.842, 9.120 and 10.528 kHz) brought every one of them within 0.5%, and with the held pole fast_hot read 3.7% high. Cut to 0.7 ms, the fit from 200 us read the third mismatch sample 4.2% high. So the 0.6 Vpp record keeps its 0.8 ms. A looser reltol only for the start-up does not work in ngspice 45 either. A carrier run at typical set to reltol = 1e-3 with `option` at a `stop` at 30 us and back to 1e-4 before `resume` took 173 s to 60 us, 99 s of it after the stop, against 166 s at 1e-3 throughout and 252 s at 1e-4 throughout, so the paused transient kept its first tolerance.

**Shorter ring record.** Cut from 250 us to 200 us, the ring at typical on commit f11f47a moved f0 by 0.0002 kHz and Q by 0.078, inside a tenth of their windows. At slow_cold, where Q is 10.9, the same cut moved Q by 0.33, and a cut to 230 us already by 0.16, so the ring keeps its 0.25 ms and its post now refuses fewer than 37 samples after the step.

**Breakpoints of the filter rig.** Almost every time point of a running period falls at the four clock edges and the timed events after each phase end, about 1,300 a period at typical against some 70 elsewhere. On the 40 us copy of the ring deck at typical, dropping the breakpoint windows cut the Newton iterations by 14%, and keeping only the typical corner's windows, with edges of eight corners, by 17%. A deck cannot choose its corner's windows except by its supply, which would leave the other corners of that supply without theirs, so the rig keeps the windows of all three corners. Edges of eight corners cut the time points by 8% at typical and slow_cold and the CPU time by 5 to 6% at typical, and every carrier, ring and test-mode run with them ended at every corner. Edges of four corners saved 10% but let the step reach 0.37 ns on the edge, and we did not run them at the other corners. We kept sixteen for the sign-off run, since the switch_charge, THD, 0.1 Vpp carrier and mismatch runs had not run with eight.

The clocks that the filter rig and the switch_charge bench share now have eight corners on each edge. With the circuits and clocks of commit 5725092 the runs below ran to their ends, with 7 to 8% fewer time points than in the sign-off run of commit 6c2cb6d, and no figure moved by more than a tenth of its window. Through each edge the time step stayed at 0.27 ns or less, against 0.14 ns with sixteen corners. The CPU time is that of the whole `signoff sim` command, on a machine shared with other runs. The logs of the sign-off run hold no CPU time. The mismatch samples of the carrier have not run with eight corners.

| Bench | Corner | CPU s | Time points, 6c2cb6d | Time points | Figures, 6c2cb6d | Figures |
|---|---|---|---|---|---|---|
| switch_charge | typical | 965 | 47,916 | 44,480 | Q spread 16.937%, f0 spread 7.331% | 16.923%, 7.330% |
| switch_charge | slow_cold | 766 | 46,412 | 42,807 | 13.364%, 6.107% | 13.366%, 6.108% |
| switch_charge | fast_hot | 746 | 47,050 | 43,654 | 16.331%, 6.605% | 16.342%, 6.610% |
| thd | typical | 1737 | 101,980 | 93,886 | -38.209 dBc, gain 0.88792 | -38.209 dBc, 0.88795 |
| carrier_small | typical | 1699 | 98,525 | 90,596 | gain 1.0517 | 1.0526 |

The test-mode runs with these edges are in the next entry. In the sign-off run of commit a181063 every filter run ran to its end, the three mismatch samples of the carrier at slow_cold among them.

**Shorter test-mode record.** The test-mode record ran 335 us. The in-filter gains need one carrier period of samples from the running filter, so the filter stretch now ends at 130 us instead of 140 us, and the regression starts where the filter leaves its parked state at 21 us instead of 25 us. UGA1's first level keeps its 25 us for the synchronizer, and its other levels last 12.5 us instead of 15 us, which leaves the test follower 2.5 us to settle into 10 pF and 1 Mohm before the 10 us average. The record now ends at 315 us. Every TSEL change sits a whole number of clock periods from where it was, so the synchronizer takes as long as before.

UGA2's levels were shortened the same way at first (a 300 us record that we did not keep). UGA1's test gain then moved by at most 1.7e-5, but UGA2's by 2.6e-4, 3.4e-4 and 2.2e-4 at typical, slow_cold and fast_hot, more than a tenth of the 0.2% window. While UGA2 is under test, x1 is left floating and drifts from 0.30 to 0.43 V, and the error of each UGA2 level followed its time in the stretch more than its level. It fell from 0.16 mV at the first level to 0.06 to 0.08 mV at the last two in the 335 us record, and rose from 0.10 mV to 0.15 to 0.16 mV in the 300 us one. The staircase rises with time, so the fit takes part of that drift as gain. UGA2 therefore keeps its 15 us levels. With them UGA2's test gain still moved by 1.1e-4 to 1.8e-4 against the 335 us record, so it depends on the stretch before UGA2 as well. We have not found which node carries the drift.

The same short levels showed that the post took a level's reference from its first sample, which can fall on the tester's 10 ns step. At fast_hot with that record, a first sample 52 mV short of the level and a 1.5 mV kick 0.8 us later split a level in two, and the post refused the record. The reference now follows the pin for 0.1 us. The post counts a level only where its 10 us average starts at least 2 us after the level begins and 12 us after its TSEL change (two PH2 periods through the synchronizer), and it refuses a TSEL 11 stretch shorter than 22 us. On the records of commit 6c2cb6d it reads every gain within 2e-5 of the old post.

| Corner | CPU s | Time points, 6c2cb6d | Time points | gain_error_pct, 6c2cb6d | gain_error_pct | UGA2 test gain, 6c2cb6d | UGA2 test gain |
|---|---|---|---|---|---|---|---|
| typical | 1094 | 71,010 | 58,558 | 0.00444, 0.02114 | 0.00510, 0.00945 | 0.99986 | 0.99999 |
| slow_cold | 1122 | 70,607 | 58,136 | 0.00306, 0.02472 | 0.00458, 0.00644 | 0.99978 | 0.99996 |
| fast_hot | 1082 | 71,193 | 58,571 | 0.06089, 0.01350 | 0.05900, 0.02010 | 1.00038 | 1.00050 |

These runs are of the test-mode deck and post of commit 5725092, with the eight-corner edges, and each ran to its end. The in-filter gains moved by at most 4.7e-5, UGA1's test gain by at most 1.8e-5 and observe_error_mv by at most 0.0011 mV (1.786, 3.711 and 1.566 mV). The deck of the sign-off run at typical, with sixteen corners and the 335 us record, run again with ngspice beside them, took 1250 s of CPU for 71,010 time points and read the sign-off run's figures exactly, so at typical the two changes cut the CPU time by 12% and the time points by 18%.

**uga_dc operating points.** Each sweep of the 800 uga_dc runs starts from an operating point from the all-zero start, which took about 2,720 Newton iterations at slow_cold and -40 C, against about 230 for the other 78 points of the sweep. The options gminfactor = 3 and noopiter cut the iterations at two of the four pairs of corner and temperature, but at slow_cold and -40 C one sweep fell back to the transient operating point and took 45% more. Sweeping down from the top cut the four runs without mismatch by 11% in all, from 42% fewer at slow_cold and -40 C to 25% more at slow_cold and 105 C, and over 20 fixed-seed samples at each of the four pairs it took 5% more iterations than the present sweeps (341,000 against 325,000), with the same gain and offset ranges, so the sweeps still rise from the bottom. One nested sweep with the chop state inside needed a new operating point at every flip.
