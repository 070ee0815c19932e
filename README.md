# Docub

Docub is a switched-capacitor bandpass biquad built only from unity-gain amplifiers (UGAs). It picks the 10 kHz carrier out of a resolver or LVDT pickup with a Q of 5 and unity gain at the centre, clocked at 200 kHz by two non-overlapping phases from the host. It is designed on IHP SG13G2 for a 1.08 to 1.32 V core supply over -40 to 105 C.

A UGA needs little headroom but has no virtual ground, so every plate and switch parasitic at its input moves the poles. We use the composite delay-and-add realization of the bilinear bandpass and size its MIM capacitors with the parasitic-tolerant minimum-capacitance algorithm (Raut, *Some Design and Analysis Techniques for Practical SC Sampled Data Filters Using Unity Gain Amplifiers*, sections 4.3 and 4.4). The solver in `docub/solver.py` puts the input-node parasitics and the UGA gains into the charge equations of the switching table and solves the capacitors so that hD, a1D and a2D hold exactly, with the unit capacitance set by a kT/C budget.

## Block diagram

```
            PH1 PH2        RST_N TSEL[1:0]
             |   |            |    |
             |   +-------> tctl (test control, standard cells)
             |   |          | chop run clear test1 test2 observe
             v   v          v
            phdrv (phase drivers: p1 p1e p2 p2e and complements, chop)
                  |
   VIN --1k--+----+--------------------------+
             |  cda1: C1 Cs1 Co1 C3, UGA1 ----+---> VOUT (o1)
             |        x1 <----- C3 ------ o2  |
             +--cda2: C4 Cs2 Co2 C5 C6, UGA2 -+ (o2)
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

## Results

RESULTS_TABLE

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
