# Docub

Docub is a switched-capacitor bandpass biquad built only from unity-gain amplifiers (UGAs). It picks the 10 kHz carrier out of a resolver or LVDT pickup with a Q of 5 and unity gain at the centre, clocked at 200 kHz by two non-overlapping phases from the host. It is designed on IHP SG13G2 for a 1.08 to 1.32 V core supply over -40 to 105 C.

A UGA needs little headroom but has no virtual ground, so every plate and switch parasitic at its input moves the poles. We use the composite delay-and-add realization of the bilinear bandpass and size its MIM capacitors with the parasitic-tolerant minimum-capacitance algorithm (Raut, *Some Design and Analysis Techniques for Practical SC Sampled Data Filters Using Unity Gain Amplifiers*, sections 4.3 and 4.4). The solver in `docub/solver.py` puts the input-node and top-plate parasitics, the switch charge that each phase end leaves on an input node (a fixed part and a slope against level, from the switch_charge bench) and the UGA gains into the charge equations of the switching table. It solves the capacitors so that hD, a1D and a2D hold exactly, with the unit capacitance set by a kT/C budget, and reports how f0 and Q move with each switch-charge term. `docub/calibrate.py` writes the switch-charge terms into the sizing request, with a small remainder on each input node fitted to the ring's f0 and Q, and raises the target gain by the compression that the carrier shows at 0.6 Vpp.

The solver also carries every corner. Each corner's MIM area capacitance, input-node and top-plate parasitics (node_step and tg_cap benches), switch charge, island leakage (leakage bench) and UGA gain (uga_dc) feed the same charge equations, which predict f0 and Q at typical, slow_cold and fast_hot. The capacitors are solved exactly at typical for a design f0 and Q that centre the corners on the target, and the solver chooses m and the scale of section 2 for the least worst corner within 150 pF of MIM. `doc/capacitors.md` prints the prediction at each corner beside the ring runs that check it. Section 2 is drawn, so its wiring comes from the extraction of cda2, which `python3 -m docub.wiring` splits into the wiring to everything but a capacitor's own bottom plate and the wiring across its plates. The solver counts the latter as part of the capacitor, so the MIM drawn is the capacitor less that wiring, and only the MIM follows the corner.

## Block diagram

```
            PH1 PH2        RST_N TSEL[1:0]
             |   |            |    |
             |   +-------> tctl (test control, standard cells)
             |   |          | chop run clear test1 test2 observe
             v   v          v
            phdrv (three lines a phase: p1e p1n p1, p2e p2n p2, the bottom line pb, ch)
                  |
   VIN --1k--+----+--------------------------+
             |  cda1: C1 Cs1 Co1 C3, UGA1 ----+---> VOUT (o1)
             |        x1 <----- C3 ------ o2  |
             +--cda2: C4 Cs2, t2 = tops of    |
                      Co2 C5 C6, UGA2 --------+ (o2)
                       ^ VCM
   bias (constant gm, rppd) --> vcmbuf --> VCM
   tmux: TESTIN --> x1 or x2, UGA output --> TESTOUT, VCM --> TESTOUT
```

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| PH1, PH2 | in | Non-overlapping 200 kHz phases, 2.3 us high with 0.2 us gaps. PH1 is even. |
| VIN | in | Pickup signal about mid-supply, 0.6 Vpp nominal, from 1 kohm |
| VOUT | out | Bandpass output (o1), valid at the end of PH1, drives up to 2 pF |
| TESTIN | in | Test input, 0.15 V to VDD - 0.15 V |
| TESTOUT | out | Test output, loaded by 10 pF and 1 Mohm |
| TSEL1, TSEL0 | in | Static. 00 filter, 01 UGA1, 10 UGA2, 11 VCM observe |
| RST_N | in | Active-low reset. While it is low the filter is parked at rest. |

## Phase ends

A UGA input is not a virtual ground, so the channel charge that a gate leaves on x1 or x2 as it opens moves with the signal level and shifts the poles. Each phase therefore ends in three steps on three lines of its own. The VCM line (p1e, p2e) opens first, and at the end of PH2 the bottom line pb opens with it and releases the bottoms of Cs1 and Cs2 from VSS. The node line (p1n, p2n) opens next. It carries only the gates between an input node and a capacitor top, while that capacitor's far plate is still held, and half-size dummies on the node side of those gates take up the node's share of their channel charge. The signal line (p1, p2) opens last, onto capacitors whose other plate is already released. Where such a plate pair joins an input node in the next phase (Cs1, Cs2 and C3), half-size dummies on the plate side of the signal gate take up the share of its channel charge that would stay on the floating pair. The tops of Co2, C5 and C6 share both states (VCM in PH1, x2 in PH2), so they form one net, t2, joined to x2 by a single half-size gate. The chopper is latched through PH2 and flips one delay after the PH2 signal line has opened, inside the gap. The latch of pb is cleared once the PH2 VCM line is on, so pb stays on through the PH2 start.

The table gives each line's 50% falling edge after the falling edge of its phase, from one run of the edges bench at typical with gear integration on the schematic netlists of commit 3a7001b. Every line rises about 200.6 to 201.0 ns after the other phase's fall, and pb stays above 1.199 V through the PH2 start.

| Step | PH1 end | PH2 end |
|---|---|---|
| VCM line (p1e, p2e), and pb at the end of PH2 | 0.73 ns | 0.68 ns (pb 0.85 ns) |
| Node line (p1n, p2n) | 14.84 ns | 14.85 ns |
| Signal line (p1, p2) | 29.18 ns | 29.21 ns |
| Chopper flip (ch) | | 43.60 ns |

Each line was fully off before the next one started to fall in single-bench runs of the edges bench on the schematic netlists at all three corners, made on the circuits before commit 3a7001b, which widened the C3 bottom switches and added the plate-side dummies. The widest margin is at slow_cold and the narrowest at fast_hot, where the node line starts 11 ns after the VCM line has opened.

## Results

The sign-off run of commit 9606902 in a clean clone (`.ci/run`) ran the filter benches on the extracted cda2, with UGA2's devices in rows of their own, the two remainders fitted again to the ring on that layout and the capacitors solved again for them in commit 485f021. The UGA is as in commit a181063, sized for the one-state offset with the compensation zero in series with its Miller capacitors. The 0.6 Vpp carrier runs to 0.8 ms with its gain fitted from 250 us, and the 0.1 Vpp carrier to 0.5 ms with its fit from 100 us. Section 1 and the other blocks ran on their schematic netlists. It ended with exit status 0. The drawn core passed in its own configuration (SIGNOFF PASS), and the filter's configuration and that of its mismatch samples ended SIGNOFF OPEN, since every row they missed stands in signoff/pending with these figures.

At typical the ring reads 9.829 kHz and Q = 5.361, inside their rows. The 0.6 Vpp carrier reads 1.0239, inside its row, and the 0.1 Vpp carrier 1.0274, so the filter hardly compresses. Moving the fit's start by 100 us moves these gains by 0.030% and 0.024%, and by at most 0.109% at any corner. In the three mismatch samples at slow_cold they move by 2.09%, 0.98% and 0.73%, which the project row does not judge, so those gains are not settled to 0.2%. The target gain stays at 1.0589, above the 1.0158 that docub.calibrate gave from the figures of commit f86e17c, since the capacitors solved for 1.0158, in single-bench runs on their extracted cda2, read 0.9762 at typical and stopped the carrier at slow_cold in the supply ramp (record of design failures, section Target gain from the settled carrier). At fast_hot the ring reads 10.442 kHz and Q = 4.857, and at slow_cold 9.177 kHz and Q = 5.856. Every filter run ended at every corner.

Every loop of uga_loop holds at least 55.92 degrees, UGA1 in PH1 at fast_hot. UGA2 opened inside the extracted cda2 reads at least 56.54 degrees at fast_hot (PH1, chopper low), 64.84 at typical and 77.22 at slow_cold.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| gain at the 10 kHz carrier, 0.6 Vpp from 1 kohm, at typical | 0.95 to 1.05 V/V | 1.0239 | typical | met, extracted cda2 |
| gain at the 10 kHz carrier, within 1 dB at every corner | 0.89 to 1.12 V/V | 0.7370 | fast_hot (0.8256 at slow_cold) | missed, extracted cda2 |
| centre frequency fitted from the step-response ringing | 9.7 to 10.3 kHz | 9.177 (9.829 at typical, 10.442 at fast_hot) | slow_cold | missed, extracted cda2 |
| pole Q fitted from the step-response ringing | 4.2 to 5.8 | 5.856 (5.361 at typical, 4.857 at fast_hot) | slow_cold | missed, extracted cda2 |
| UGA gain as operated, 0.15 V to VDD - 0.15 V, 1.08 V | 0.99 to 1 V/V | 0.98753 and 1.00304 | 800 mismatch samples | missed on the schematic |
| UGA offset sigma, untrimmed, at mid-supply | at most 4 mV | 2.766 | slow_cold, -40 C, 200 samples | met on the schematic |
| UGA one-state offset sigma at 0.15 V | at most 4 mV | 3.325 | fast_hot, -40 C, 200 samples | met on the schematic |
| UGA one-state offset sigma at VDD - 0.15 V | at most 4 mV | 3.341 | slow_cold, 105 C, 200 samples | met on the schematic |
| UGA settling to 0.1% after a 0.5 V step into its next stage | at most 1.5 us | 1.247 | slow_cold | met on the schematic |
| loop phase margin of every feedback amplifier | at least 50 deg | 55.92 (UGA2 in cda2 56.54) | fast_hot | met, UGA1 on the schematic, UGA2 on extracted cda2 |
| start-up time of the bias, fast and slow ramps | at most 20 us | 1.318 | slow_cold | met on the schematic |
| test-mode gain against the in-filter gain, UGA1 and UGA2 | at most 0.2 % | 0.0430 | fast_hot | met, extracted cda2 |
| supply power of the running filter | at most 300 uW | 248.2 | typical | met, extracted cda2 |
| o1 and o2 within 0.15 to 0.93 V under mismatch, 0.6 Vpp carrier | 0.15 to 0.93 V | 0.1996 and 0.8667 | slow_cold, 3 samples | met, extracted cda2 |
| carrier gain under mismatch | 0.89 to 1.12 V/V | 0.8139 | slow_cold, 3 samples | missed, extracted cda2 |
| THD at VOUT, 0.8 Vpp carrier (stretch row) | at most -60 dBc | -45.12 | typical | missed, extracted cda2 |
| gain at the carrier, 0.1 Vpp (stretch row) | 0.95 to 1.05 V/V | 1.0274 | typical | met, extracted cda2 |
| spread of the switch-charge slopes, weighted for Q (project row) | at most 4 % | 11.35 | typical | missed, extracted cda2 |
| spread of the switch-charge slopes, weighted for f0 (project row) | at most 1 % | 5.12 | typical | missed, extracted cda2 |
| change of the 0.6 Vpp carrier gain when its fit starts 100 us later (project row) | at most 0.2 % | 0.109 | fast_hot | met, extracted cda2 |
| change of the 0.1 Vpp carrier gain when its fit starts 100 us later (project row) | at most 0.2 % | 0.024 | typical | met, extracted cda2 |
| UGA input capacitance spread over the swing (project row) | at most 8 fF | 5.61 | typical | met on the schematic |

The sign-off table of the tool says 'schematic' for every row but the stability row, whose bench names cda2 as its cell, since section 1 and the other blocks have no layout. The rows marked extracted above ran with cda2's extraction. The real-number model, the logic bench, the reset test and the flow are not built, so their rows stand in signoff/pending unmeasured.

### CPU time

Each bench's time in the sign-off run of commit 9606902, taken from the file times of its run folders (one ngspice thread a run). CI runs the core's, the filter's and the mismatch samples' configurations side by side, each with eight runs at a time, so up to twelve runs shared the eight cores and a run's minutes are longer than it would take alone. The carrier's three runs in the filter's configuration are its corners, and the three in the mismatch configuration are the samples at slow_cold.

| Bench | Runs | Minutes | Longest run, minutes |
|---|---|---|---|
| bias_start | 3 | 0.7 | 0.3 |
| carrier | 3 | 294.6 | 98.5 |
| carrier (mismatch) | 3 | 291.4 | 98.6 |
| carrier_small | 1 | 104.4 | 104.4 |
| core_settle (core) | 1 | 7.8 | 7.8 |
| ring | 3 | 100.8 | 33.7 |
| switch_charge | 3 | 88.0 | 37.2 |
| testmode | 3 | 189.4 | 66.2 |
| thd | 1 | 89.3 | 89.3 |
| uga_cin | 3 | 1.0 | 0.4 |
| uga_dc | 800 | 79.7 | 0.4 |
| uga_loop | 3 | 22.3 | 8.9 |
| uga_settle | 1 | 9.4 | 9.4 |

The whole CI run took 105 minutes and 767 CPU minutes of user time, and the run folders add up to 1,278.7 minutes, against an aim of 30 minutes and 200 CPU minutes, so it stands in signoff/pending. The sign-off run of commit f86e17c took 100 minutes and 747 CPU minutes, and that of commit 514c82a, with the mismatch samples among the filter's rows, 158 minutes on a shared machine, and its CI run did not end within two hours (record of design failures, section CI time). The sign-off run of commit a181063, with 0.36 ms carrier records, took 57 minutes and 356 CPU minutes. About 84% of a filter run's analysis is the evaluation of the PSP model, almost all of it at the four clock edges and the timed events after each phase end, and the fits need their whole records (record of design failures, section CI time).

## Getting started

Two commands set up a fresh machine and run the filter's main bench at the typical corner:

    python3 -m pip install -r requirements.txt
    make sim BENCH=carrier CORNER=typical

The tests:

    python3 -m pytest -q tests

`make` builds everything from source: the capacitor netlists from the solver (`spice/caps1.sp`, `spice/caps2.sp` and the record `doc/capacitors.md`, all generated and committed with their generator), the test control's gate netlist from `rtl/tctl.sv` through Yosys, its Icarus image, which the filter benches run through ngspice's d_cosim, and the drawn core's GDS. `make signoff` runs the whole sign-off, and `.ci/run` does all of it as CI does.

## Sign-off

The project needs `signoff`, the tested sign-off command installed on this machine (`signoff help`). It judges every row of the specification in `signoff/docub.toml`, which includes the locked limits `signoff/docub.limits.toml` unchanged. Only a last line of SIGNOFF PASS is signed off. Every row not met yet, and every part of the specification not built yet, stands in `signoff/pending` with its reason, which CI prints. The five rows on the running filter's mismatch samples are in a configuration of their own, `signoff/mismatch.toml`, and both filter configurations take the simulator settings, cells and benches from `signoff/common/filter.toml`. signoff starts the runs in the order of the rows, the locked ones first, so among the filter's rows the 0.8 ms samples started behind the test-mode and THD runs and ended last. CI runs the configurations side by side.

uga_loop takes UGA2's loops on the drawn section, where no deck can open a net inside an extracted cell. It is a command bench on cda2. `python3 -m docub.loop` writes the section's netlist, extracted or schematic, with UGA2's output devices and Miller capacitors on a port of their own, and runs `benches/uga_loop.sp` on it with the leaf cells of the filter's `[library]`, as signoff gives them to a plain deck. The other loops of that deck open at the schematic UGA's output as before.

## Drawn core

The second section, cda2, is drawn by `scripts/cda2_layout.py` from its netlists and the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, ntap1 and ptap1), so a new capacitor solve needs only `make layout`, which writes `build/layout/cda2.gds`. The transistors stand in rows above the MIM array, each row over a channel of Metal3 tracks. UGA2's devices take four rows of their own, its bias above its signal path, and the section's other switches stand in the two bias rows. Devices on one inner net of UGA2 stand side by side or one above the other, and a net that stays within these rows has tracks that span its pins alone, joined across rows by a Metal4 riser. Every other track runs right to its net's Metal4 line in a spine beside the array, where the ports are labelled.

The top plates and the input node x2 keep off those long tracks, since their wiring capacitance does not follow the MIM between corners. Each top-plate net takes whole columns of the array: cs2_top the middle one, c4_top one on either side of it, and t2 (the tops of Co2, C5 and C6) three at each edge. Its plates are joined on TopMetal1 straight across the gaps, down each column and between neighbouring columns of one net, and columns of different nets stand 2.2 um further apart. The switches of the top plates and every device on x2, UGA2's input chopper among them, stand in a PMOS and an NMOS row of their own, centred right above the array. Below these two rows x2 and the top plates have the first tracks, short ones that span their pins alone, with a free track or a supply between them. Each run of a net's columns drops from there on Metal4 to a TopVia1 and a short TopMetal1 stub into its column nearest the centre. Bottom plates that follow one another down a column on one net are joined on Metal5, so only the lowest of each run has a tab to a track, Cs2's bottom plate, which floats once pb has opened, lies between UGA2's bias input and vss in the spine, and vcm parts C6's bottom plate from UGA2's inner nets there.

The 112 MIM units of the present caps2 stand in columns, each column on one top-plate net. Within each net's columns, equal units of each capacitor go out in point-symmetric pairs, ring by ring from the centre, and the left-over units of one capacitor (an odd whole unit and its trimmed unit) face each other across the centre. As `make layout` prints for the present capacitors, the area centroids lie 0.79 um (C4), 0.35 um (Cs2), 0.11 um (Co2) and 0.44 um (C5) from the array's centre. C6's single unit stands in the t2 column nearest the centre, 32.6 um from it. UGA2's two Miller capacitors stand in a row below the array.

`signoff run signoff/core.toml` judges the drawn section in its own configuration of kind analog, which includes the locked `signoff/core.limits.toml`. It runs the kit's DRC deck, LVS against the netlists, the extraction, the core_settle bench on the extracted section, and a planted fault, a TopVia1 left out of the leftmost top-plate drop, which LVS must catch. `signoff/docub.toml` points cda2 at the same GDS, so the filter benches run its extracted netlist. Figures of the core's sign-off run of commit 9606902 in a clean clone (`.ci/run`), on its extraction and the capacitors solved in commit 485f021:

| Check | Result |
|---|---|
| DRC, kit deck | no violation |
| LVS | netlists match uniquely |
| Area | 65,224 um2 |
| Wiring capacitance | 2,211 fF in all |
| UGA2 settling to 0.1% in PH2, slow_cold, extracted | 0.714 us (at most 1.5 us) |
| Planted fault (missing TopVia1 on one top-plate drop) | caught by LVS |

The extracted wiring capacitance of the nets that set f0 and Q, now from the extraction in the core's sign-off run of commit 9606902, with that of the first cut as drawn before commit b4df6e6, which joined every plate through the channel tracks and the spine:

| Net | First cut (fF) | Now (fF) |
|---|---|---|
| x2 | 53.0 | 21.8 |
| t2 | 490.3 | 171.9 |
| c4_top | 385.8 | 72.8 |
| cs2_top | 271.4 | 44.5 |
| c4_bottom | 360.7 | 208.2 |
| cs2_bottom | 203.5 | 127.1 |
| c5_bottom | 373.9 | 371.6 |
| c6_bottom | 114.6 | 116.2 |
| o2 | 156.8 | 142.3 |
| vcm | 463.6 | 188.0 |

Most of what is left on the top plates belongs to the MIM units themselves. The array extracted alone, plates and TopMetal1 bridges with no other wiring, puts about 120 fF on t2, 46 fF on c4_top and 22 fF on cs2_top, which is the fringe of each unit's TopMetal1 plate onto its own Metal5 bottom plate and the substrate, about 1.8 fF a unit. Those figures are for the capacitors of commit c1fedd9. The capacitors are solved from the extraction of the present layout, which the request's wiring entries give.

![Layout of cda2](doc/cda2_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | One block a file: uga, vcmbuf, bias, tg, phdrv, tmux, the generated caps1 and caps2, the sections cda1 and cda2, the top docub, and the estimated wire loads in wires.sp |
| rtl, scripts | The test control in SystemVerilog and its Yosys script, and the layout scripts of the drawn core |
| benches | ngspice decks, one for each bench |
| docub | The sizing solver, the measurement code that the benches' post scripts use, the command that opens UGA2's loop inside cda2 for uga_loop, and the gate netlister |
| design | The sizing request with the parasitic estimates and their sources |
| doc | The capacitor record, the design review and the design failures |
| tests | Tests, with our own inputs in tests/cases and planted faults in tests/faults |
