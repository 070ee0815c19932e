Design review of the plan
=========================

The plan was reviewed before any circuit was designed, by reviewers who saw only the specification and the plan.
They worked concrete cases by hand through the plan's charge equations and budgets. A second reading of the plan
added the last three cases. Each case that held is kept here with the fix we made and the test or run that
covers it. Where that test belongs to a part that is not built yet, the table names the part, and the part
stands on the pending list in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - C3 of about 19 pF charged through two 20 kohm switches ends 5% short in a 2.3 us phase at slow_cold,
       which reads as f0 = 12.3 kHz and Q = 3.4.
     - Blocks f0, Q, carrier gain and test gain.
     - One settling budget for each capacitor path. C3's path uses four tg units in parallel (about 4 kohm at
       the weakest level), Cs1, Co1, C4, Co2 and C5 two units, the one-unit capacitors one.
     - The ring and carrier benches at slow_cold, and uga_settle, which judges the step on the load
       capacitor's plate rather than the UGA pin.
   * - 2
     - In PH2, C3 keeps -C3 Vos1, so the offset reaches VOUT about 50 times from each UGA. At 0.6 mV sigma,
       3 sigma puts o1 at 0.968 V and o2 at 0.118 V with the carrier at 1.08 V.
     - Blocks the carrier on mismatched parts.
     - Both UGAs are chopper-stabilised at fs/2, so their offsets reach the loop where its gain is 40 times
       lower.
     - The uga_offset row from uga_dc (200 samples at four conditions), and the mismatch rows of the
       carrier, three fixed-seed samples at slow_cold in CI.
   * - 3
     - Input pairs sized for a 0.5 mV offset put 50 to 140 fF of level-dependent capacitance on x1 and x2,
       which moves f0 by about 7% across the swing at slow_cold.
     - Blocks f0 and the carrier gain.
     - With the chopper, offset no longer sets pair area. The pairs are small, so the pair that turns off
       changes the input capacitance by at most 10 fF.
     - uga_cin prints the input capacitance against level and its spread. The large-step ring that crosses
       both turn-off points (make ring_large) is recorded in the crossings record.
   * - 4
     - A 1 mV difference between the pair offsets over an 80 to 380 mV takeover moves the local gain by 0.3
       to 1.4%, which is an f0 of 8.0 to 12.1 kHz on one die and fails the gain row in 43 to 73% of samples.
     - Blocks f0, Q and the UGA gain row on silicon.
     - The chopper alternates the step's sign every period, so its effect on the poles cancels to first order.
     - uga_dc judges the mean of the two chop states at every level, with 200 samples at four conditions, and
       prints each state's worst gain.
   * - 5
     - A 100 to 200 pF decoupled VCM buffer leaves 0.35 to 0.72 mV per pC at the PH1 edge, which lowers Q to
       4.39 and 3.83.
     - Blocks Q.
     - A class-AB VCM buffer of its own with little decoupling, settling the 40 pF switched load with a time
       constant of 0.25 us or less.
     - The carrier bench records VCM before every PH1 edge (vcm_error_mv), and uga_loop holds the buffer's
       loop.
   * - 6
     - A third UGA as VCM buffer fights the 150 kohm divider in test mode and reads 0.88 of its gain. It has
       no in-filter gain to compare with.
     - Blocks the test gain row.
     - The VCM buffer is its own cell. TSEL = 11 puts VCM on TESTOUT for observation only.
     - The testmode bench compares UGA1 and UGA2 with their in-filter gains and checks TESTOUT against VCM at
       TSEL = 11 (observe_error_mv).
   * - 7
     - With TSEL = 01 at slow_cold, a 20 kohm force gate and TESTOUT's 10 pF add a pole at 0.8 MHz, and the
       phase margin falls to 16 to 28 degrees.
     - Blocks the stability row.
     - Two tg units and a 5.2 kohm rppd form the force path, and a 1 pF MIM from the output to the inverting
       input with a 100 kohm rppd in the sense path closes the loop locally at high frequency.
     - The test-mode loop of UGA1 in uga_loop at TESTIN of 0.15 V, VDD/2 and VDD - 0.15 V, at every corner.
   * - 8
     - A UGA1 reading that just meets the 0.2% test gain row mispredicts f0 by 4.8% and Q by 9.5%, and
       parasitic spread does not show in DC readings.
     - Weakens the prediction procedure.
     - Chopping keeps the gains stable, gains are taken as local slopes, and the procedure states an
       uncertainty of about 2% in f0.
     - The comparison of the prediction with the ring fit at every corner comes with the prediction
       procedure, which is pending.
   * - 9
     - About 17 whole-filter transients and 800 DC runs take 15 to 30 minutes on 8 cores, and the first
       plan counted neither the model's ring nor the fault reruns.
     - Puts the 30 minute aim at risk.
     - Transients stay at 1.5 ms or less and start from an operating point.
     - The README's table gives the CPU time of every bench and of the whole CI run.
   * - 10
     - 10 fF more at x2 moves f0 by about +1.9%, at x1 by about -0.04%. Only cda1 was to be drawn, so the
       largest term of the f0 budget would stay an estimate in both the solver and the simulation.
     - Leaves the f0 budget unchecked.
     - The drawn and extracted core is cda2, with its TESTIN gate inside the section next to x2, and the
       capacitors are solved again from its extraction.
     - test_parasitic_at_x2_dominates_as_budgeted in the solver's tests shows the asymmetry. The drawn core
       is pending.
   * - 11
     - The rows are judged in a configuration of kind models, on the schematic, so 40 fF on Co1's switched
       plate that the re-solve misses would move f0 by 3% while every row passes.
     - Leaves the extracted-core rows unjudged.
     - A configuration of kind analog for the drawn core, with DRC, LVS and the UGA rows on its extracted
       netlist, and that netlist in the ring and carrier benches.
     - signoff/core.toml on the drawn cda2, and the filter benches of signoff/docub.toml on its
       extraction.
   * - 12
     - A bias that stays at its zero-current state reads a start-up time of a few microseconds, because the
       final current it settles to is the leakage itself.
     - Lets a chip that never starts pass.
     - bias_start takes its reference current from a separately solved running state at the same corner, and
       reads the whole run as its start-up time unless the current after each ramp is within 10% of it.
     - bias_start at every corner, and the planted fault that disconnects the start-up.

Review of the first transistor landing
======================================

The first landing had every block on transistors and every bench, but peaked at 1.287 at typical. It was
reviewed by reading its netlists, benches and measurement code, by a clean-clone CI run and by short runs at
typical. The cases below carry on the numbering of the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At typical, x1 jumps by 64 mV when the PH2 switches open and by 30 mV when the PH1 switches open. The
       channel charge that a gate leaves on a floating UGA input depends on the level, with a slope of about
       7 fF/V a unit near VCM. In the charge model, 3 fF/V on every unit that opens onto x1 or x2 gives
       Q = 6.5 and a gain of 1.26 to 1.29, close to the 1.287 read. The solver did not see it.
     - Blocks f0, Q, the carrier gain, THD and the VOUT offset.
     - Each phase ends in three steps on lines of their own (VCM switches and the Cs1 and Cs2 bottom switches,
       then the gates between an input node and a capacitor top, then the other signal switches). The tops
       of Co2, C5 and C6 are one net joined to x2 by one small gate. What is left is measured per node and
       phase end and enters the solver as a fixed charge and a slope.
     - The switch_charge bench at every corner with its budget rows, the solver's tests with switch charge in
       an independent charge-level simulation, and the carrier and ring at every corner.
   * - 14
     - The ring post took the step where VIN first moved by half its largest change, which with the ramped
       supply is 0.4 us. An ideal bilinear filter driven the same way fails the fit with a residual of 0.40.
     - f0 and Q cannot be measured.
     - The step is taken from the largest jump between consecutive PH1 samples of VIN once the filter runs.
     - The ring post's test on a case with the supply ramp and the parked stretch, and the ring at typical.
   * - 15
     - The chopper flipped 1 ns after PH2 fell, 14 ns before the PH2 switches opened, so Cs1 and Cs2 caught
       part of the new chop state's offset step.
     - Chopped offsets leak into the filter.
     - The chopper is latched through PH2 and flips one delay after the last PH2 line has opened, inside the
       gap and before PH1 rises.
     - The edges bench at typical prints every line's edges and the chopper flip, and the README's edge table
       comes from it.
   * - 16
     - uga_settle stepped UGA2 in PH1 behind static switches with an ideal VCM, in one chop state. The
       hardest case, UGA1 in PH2 with C3 between x1 and o1, was not benched.
     - The settling row was not shown where it is hardest.
     - uga_settle steps UGA1 and UGA2 in PH2 inside their own sections, with phdrv, vcmbuf and the bias cell,
       judged across the capacitor that carries the charge, in both chop states.
     - uga_settle at slow_cold.
   * - 17
     - The UGA input capacitance is about 40 fF and changes with level, against a 10 fF budget. An 8 fF
       spread at x2 is 3.4% in Q.
     - f0 and Q spread with the swing and the corner.
     - The solver takes the level average. Commit 9deb6dd cut the input pairs and the chopper PMOS devices,
       and uga_cin then read a spread of 4.50 to 5.38 fF over the three corners in the sign-off run of commit
       fa1dd00.
     - uga_cin at every corner with its spread row, printed beside the switch-charge terms.
   * - 18
     - The UGA's slope sits at the top of the gain window, so every one of the 800 mismatch samples has some
       level above 1.000.
     - The gain row fails in every mismatch sample.
     - Belongs to the corners and mismatch work, which must cut the slope's level dependence under mismatch
       and centre it in the window.
     - uga_dc as locked, which now steps by 10 mV to exactly VDD - 0.15 V and judges every adjacent slope.
       The row stays pending until that work.
   * - 19
     - Whole-filter transients stopped with 'timestep too small' at fast_hot and slow_cold, and cost 3.6 s
       of CPU per simulated microsecond.
     - No corner of the filter was judged, and CI would pass 30 minutes.
     - The causes found and the settings chosen are in the record of design failures, section Whole filter.
     - The CI run's time, and every filter bench ending at every corner.

Review of the switch-charge landing and of the corner plan
==========================================================

The switch-charge landing met the main function at typical and left the corners open. It was reviewed by a
clean-clone CI run, by the charge equations fed with the bench terms of each corner, by uga_dc and node_cap at
every corner without mismatch, by a leakage run of one tg unit and by short slow_cold carrier runs. The plan
for the corners was then read against the specification with short runs of the solver. The cases below carry
on the numbering of the tables above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The solver takes back about 45% of f0 in parasitics, and none of them follows the MIM, whose area
       capacitance is 0.90 of typical at cap_bcs and 1.10 at cap_wcs. That alone is +4.8% in f0 at fast_hot
       and -4.2% at slow_cold, and with each corner's own terms the charge equations give 9.10 kHz and
       Q = 5.81 at slow_cold.
     - Blocks f0, Q and the carrier at slow_cold and fast_hot.
     - The solver carries every corner (MIM scale, parasitics, switch charge, leakage and UGA gain from each
       corner's benches) and sizes for the least worst corner.
     - The solver's tests of the MIM scale and of corner terms in both orders, the prediction at each corner
       in the capacitor record, and the ring and carrier at every corner.
   * - 21
     - At fast_hot x1 and x2 drift linearly through every phase, about 1.5 nA at VCM and 3 to 10 nA/V. One off
       tg unit terminal leaks 49 pA at ff and 105 C against 0.5 pA at typical. In the charge equations that
       is +3 to +6% in f0 and -10% in Q.
     - Blocks f0, Q and the carrier at fast_hot.
     - A leakage term in the solver, a fixed current and a slope per island and phase, measured at every
       corner, and fewer and smaller junctions on the islands.
     - The leakage bench at slow_cold and fast_hot and the node_step bench at typical, run for the sizing
       request, and the solver's known-answer test against an independent charge-level simulation with
       leakage.
   * - 22
     - 0.1% less gain in UGA1 is +2.3% in f0 and -5% in Q. At fast_hot without mismatch the follower reads
       0.9966 at 0.26 V and 1.0019 near 0.88 V, and under mismatch the chopped mean spans 0.98475 to 1.006.
     - Blocks f0 and Q at the corners and under mismatch.
     - The solver takes the UGA gain of each corner. The gain as operated is to stay within ±0.05% of
       typical over the swing.
     - The uga_gain row from uga_dc at slow and fast process, cold and hot, and uga_dc at each corner without
       mismatch for the sizing request.
   * - 23
     - The remainders and the target gain are fitted at typical, so typical meets its rows by construction
       while the other corners carry every term that the fit absorbed.
     - Hides every corner error and the compression.
     - A remainder stands only where the prediction also gives the fast_hot and slow_cold rings within 1% in
       f0. The carrier is measured at 0.1 Vpp as well as 0.6 Vpp.
     - The prediction beside the ring at each corner in the capacitor record, and the carrier_small bench.
   * - 24
     - The carrier, ring and testmode runs at slow_cold stopped at 128.5, 148.5 and 155.9 us. ngspice retries
       a failed step from its NaN iterate, so once one iterate is NaN every smaller retry fails.
     - slow_cold is never judged.
     - Breakpoints where the circuit's own timed events fall, and no loosened tolerance.
     - Every filter bench ending at every corner in CI.
   * - 25
     - The test control on kit cells cost as much CPU as the filter, 6.3 s per simulated microsecond at
       slow_cold against 3.2 s with its RTL co-simulated.
     - CI cannot hold its budget once every corner runs.
     - The test control's RTL runs in Icarus through d_cosim in every filter bench. The supply power is
       printed by the carrier run, and the separate power bench is gone.
     - The CPU table of the README and the CI run's CPU minutes.
   * - 26
     - The whole filter transients add up to 3.5 ms, 140 to 190 CPU minutes, before the mismatch carrier,
       the drawn core and the faults.
     - CI passes 200 CPU minutes.
     - The test-mode record is shortened, uga_dc finds its operating points faster, and every new run is
       counted before it joins CI.
     - The CPU table of the README.
   * - 27
     - The MIM corner alone moves f0 by +2.1% at twice the unit, and an 8 fF spread at x2 is 2.1%, so a
       ±1.5% prediction gate cannot be met.
     - Blocks every corner run.
     - The prediction must lie within ±2.5% in f0 and 4.5 to 5.5 in Q at every corner, split as MIM 1.5%,
       leakage 0.5%, parasitic change 0.5% and UGA gain 0.5%.
     - The prediction at each corner in the capacitor record.
   * - 28
     - At three times the unit UGA1's PH1 load grows from 7.3 to about 18 pF, and its phase margin at
       fast_hot falls from 54.7 to about 30 degrees.
     - Blocks stability, settling or power.
     - The output stages, Miller capacitors and VCM buffer grow with the unit, within the 300 uW row, which
       holds the unit near twice.
     - uga_loop, uga_settle, and the carrier's power and vcm_error.
   * - 29
     - The drawn cda2 and tmux would both put a TESTIN gate on x2, 2.6 fF more and one more leaking terminal.
     - Moves f0 and Q, adds leakage.
     - UGA2's TESTIN gate moves from tmux into cda2 next to x2.
     - The node_step bench, and the drawn core's LVS against the cda2 netlist.
   * - 30
     - Only the test-control outputs that reach phdrv had kit buffers, so test1, test2 and observe would
       drive tmux from the co-simulation's bridge.
     - An ideal source between blocks.
     - All six outputs of the test control pass through kit buffer cells on transistors.
     - The configuration test that every output reaches the core through a kit buffer, and testmode at every
       corner.
   * - 31
     - uga_dc judged the offset at mid-supply. At 0.15 V, where the PMOS pair works alone, one chop
       state read 4.97 mV sigma.
     - Blocks the offset row.
     - Larger current switches and summing sources, and a compensation zero.
     - uga_offset_bottom and uga_offset_top.
   * - 32
     - The 0.6 Vpp carrier fit took 310 us of samples, before the start-up ring becomes one mode, and read
       1.7% low at typical.
     - Hides a gain off its row.
     - Fit from 250 us of 0.8 ms, with three harmonics.
     - carrier_settled and a synthetic case.
   * - 33
     - uga_loop judged only schematic UGAs, and the drawn UGA2's wiring left it 44.5 degrees.
     - Blocks the stability row.
     - UGA2's devices in rows of their own with local tracks.
     - uga_loop's loops on the extracted cda2.
