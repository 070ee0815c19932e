# Docub

Docub is a switched-capacitor bandpass biquad built only from unity-gain amplifiers (UGAs). It picks the 10 kHz carrier out of a resolver or LVDT pickup with a Q of 5 and unity gain at the centre, clocked at 200 kHz by two non-overlapping phases from the host. It is designed on IHP SG13G2 for a 1.08 to 1.32 V core supply over -40 to 105 C.

A UGA needs little headroom but has no virtual ground, so every plate and switch parasitic at its input moves the poles. We use the composite delay-and-add realization of the bilinear bandpass and size its MIM capacitors with the parasitic-tolerant minimum-capacitance algorithm (Raut, *Some Design and Analysis Techniques for Practical SC Sampled Data Filters Using Unity Gain Amplifiers*, sections 4.3 and 4.4). The solver in `docub/solver.py` puts the input-node and top-plate parasitics, the switch charge that each phase end leaves on an input node (a fixed part and a slope against level, from the switch_charge bench) and the UGA gains into the charge equations of the switching table. It solves the capacitors so that hD, a1D and a2D hold exactly, with the unit capacitance set by a kT/C budget, and reports how f0 and Q move with each switch-charge term.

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

A UGA input is not a virtual ground, so the channel charge that a gate leaves on x1 or x2 as it opens moves with the signal level and shifts the poles. Each phase therefore ends in three steps on three lines of its own. The VCM line (p1e, p2e) opens first, and at the end of PH2 the bottom line pb opens with it and releases the bottoms of Cs1 and Cs2 from VSS. The node line (p1n, p2n) opens next. It carries only the gates between an input node and a capacitor top, while that capacitor's far plate is still held, and half-size dummies on the node side of those gates take up the node's share of their channel charge. The signal line (p1, p2) opens last, onto capacitors whose other plate is already released. The tops of Co2, C5 and C6 share both states (VCM in PH1, x2 in PH2), so they form one net, t2, joined to x2 by a single half-size gate. The chopper is latched through PH2 and flips one delay after the PH2 signal line has opened, inside the gap.

The table gives each line's 50% falling edge after the falling edge of its phase, from the edges bench at typical in this tree. Every line rises about 200.6 to 200.9 ns after the other phase's fall.

| Step | PH1 end | PH2 end |
|---|---|---|
| VCM line (p1e, p2e), and pb at the end of PH2 | 0.73 ns | 0.67 ns (pb 0.84 ns) |
| Node line (p1n, p2n) | 14.84 ns | 14.85 ns |
| Signal line (p1, p2) | 29.14 ns | 29.18 ns |
| Chopper flip (ch) | | 43.59 ns |

Each line is fully off before the next one starts to fall, at every corner. The widest margin is at slow_cold and the narrowest at fast_hot, where the node line starts 11 ns after the VCM line has opened.

## Results

The table comes from the sign-off run of commit 4ac9628 in a clean clone (`.ci/run`), whose verdict was SIGNOFF FAIL because that run's pending list still lacked four of the rows it missed. signoff/pending now holds every row that run missed, with its figure.
Every figure is simulated on the schematic netlists, with junction areas and estimated wire loads; no block is drawn yet, and the real-number model does not exist yet. Rows not met stand in signoff/pending with their reasons.

The main function is not met yet. At typical the carrier gain is 1.287, and the step response does not fit one damped mode, so the transistor filter's poles still differ from the solved ones. At fast_hot and slow_cold ngspice stops the whole-filter transients with 'timestep too small', so those corners are unmeasured. The test-mode gain agrees with the in-filter gain within 0.018% (UGA1) and 0.002% (UGA2) at typical and slow_cold, and the offset, settling, stability, start-up and power rows are met.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| gain at the 10 kHz carrier, 0.6 Vpp from 1 kohm, at typical | at least 0.95, at most 1.05 V/V | 1.2865 | typical | missed on the schematic |
| gain at the 10 kHz carrier, 0.6 Vpp from 1 kohm, within 1 dB at every corner | at least 0.89, at most 1.12 V/V |  | - | not measured |
| centre frequency fitted from the step-response ringing | at least 9.7, at most 10.3 kHz |  | - | not measured |
| pole Q fitted from the step-response ringing | at least 4.2, at most 5.8  |  | - | not measured |
| centre frequency within 1.5% at every corner | at least 9.85, at most 10.15 kHz |  | - | not measured (stretch) |
| UGA gain as operated at each input level from 0.15 V to VDD - 0.15 V, 1.08 V | at least 0.99, at most 1 V/V | 1.0046 | slow_cold temp=-40 vdd=1.08 sample 168 | missed on the schematic |
| UGA offset sigma, untrimmed | at most 4 mV | 3.847 | slow_cold temp=105 vdd=1.08, sigma of 200 samples | met on the schematic |
| UGA settling to 0.1% after a 0.5 V step into its next stage | at most 1.5 us | 0.9745 | slow_cold | met on the schematic |
| loop phase margin of every feedback amplifier with its real loads: each UGA in each phase, the VCM buffer, the test-mode loop | at least 50 deg | 58.996 | fast_hot | met on the schematic |
| time from VDD reaching 90% to the bias current within 10% of its final value, fast and slow ramps | at most 20 us | 1.2608 | slow_cold | met on the schematic |
| test-mode gain against the DC gain of the same UGA in the running filter, UGA1 and UGA2 | at most 0.2 % |  | - | not measured |
| supply power of the running filter | at most 300 uW | 248.04 | typical | met on the schematic |
| THD at VOUT with a 0.8 Vpp carrier at 1.2 V | at most -60 dBc |  | - | not measured (stretch) |
| f0 of the real-number model against the transistors, at the same corner | at most 1 % |  | - | not measured |
| failed checks of the self-checking bench around the test control | at most 0  |  | - | not measured |
| outputs left unknown after reset in Icarus | at most 0  |  | - | not measured |
| setup slack of the routed test control at the slow and fast Liberty corners, 5% derate | at least 0 ns |  | - | not measured |
| hold slack of the routed test control at the slow and fast Liberty corners, 5% derate | at least 0 ns |  | - | not measured |
| routing and antenna violations of the routed test control | at most 0  |  | - | not measured |

### CPU time

Each bench's CPU time in that run, taken from its run folders (one thread each, 8 runs at a time). The whole CI run took 36 minutes (2165 s) on 8 cores.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| bias_start | 3 | 0.8 | 0.3 |
| carrier | 3 | 29.0 | 21.8 |
| power | 1 | 8.5 | 8.5 |
| ring | 3 | 23.6 | 20.8 |
| testmode | 3 | 31.1 | 15.5 |
| thd | 1 | 15.2 | 15.2 |
| uga_dc | 800 | 102.7 | 0.3 |
| uga_loop | 3 | 3.1 | 1.5 |
| uga_settle | 1 | 0.2 | 0.2 |

## Getting started

Two commands set up a fresh machine and run the filter's main bench at the typical corner:

    python3 -m pip install -r requirements.txt
    make sim BENCH=carrier CORNER=typical

The tests:

    python3 -m pytest -q tests

`make` builds everything from source: the capacitor netlists from the solver (`spice/caps1.sp`, `spice/caps2.sp` and the record `doc/capacitors.md`, all generated and committed with their generator) and the test control's gate netlist from `rtl/tctl.sv` through Yosys. `make signoff` runs the whole sign-off, and `.ci/run` does all of it as CI does.

## Sign-off

The project needs `signoff`, the tested sign-off command installed on this machine (`signoff help`). It judges every row of the specification in `signoff/docub.toml`, which includes the locked limits `signoff/docub.limits.toml` unchanged. Only a last line of SIGNOFF PASS is signed off. Every row not met yet, and every part of the specification not built yet, stands in `signoff/pending` with its reason, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | One block a file: uga, vcmbuf, bias, tg, phdrv, tmux, the generated caps1 and caps2, the sections cda1 and cda2, the top docub, and the estimated wire loads in wires.sp |
| rtl, scripts | The test control in SystemVerilog and its Yosys script |
| benches | ngspice decks, one for each bench |
| docub | The sizing solver, the measurement code that the benches' post scripts use, and the gate netlister |
| design | The sizing request with the parasitic estimates and their sources |
| doc | The capacitor record, the design review and the design failures |
| tests | Tests, with our own inputs in tests/cases and planted faults in tests/faults |
