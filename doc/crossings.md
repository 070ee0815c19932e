# Crossings

Each block's shortest bench ran once at the crossings of the specification's ranges that the sign-off corners leave out. The corners are in `benches/records.toml`, and `make crossings` runs them outside CI, one sample and one core at a time. uga_dc is left out, since its locked row already runs slow and fast process both cold and hot at 1.08 V.

The figures below come from one run of each bench at each corner with `make crossings`, on commit 3e680ee with the extracted cda2 and the schematic netlists of the other blocks, after the UGA's input was cut and the capacitors solved again. In that run uga_settle still stepped by the factors of the old capacitors and found no 0.4 V step at four crossings, so its column comes from `signoff sim benches/records.toml uga_settle --samples 0` at the five crossings on commit fa1dd00, which steps by the new factors. The other benches are the same in both commits.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| slow_hot | ss | 1.08 V | 105 C | wcs |
| fast_cold | ff | 1.32 V | -40 C | bcs |
| fast_hot_low | ff | 1.08 V | 105 C | bcs |
| slow_passives_bcs | ss | 1.08 V | -40 C | bcs |
| fast_passives_wcs | ff | 1.32 V | 105 C | wcs |

## Results

| Corner | UGA settling, us (at most 1.5) | Worst phase margin, deg (at least 50) | Bias start-up, us (at most 20) | Bias current, uA | UGA input spread, fF (at most 8) |
|---|---|---|---|---|---|
| slow_hot | 1.313 | 62.03 | 2.49 | 5.81 | 8.12 |
| fast_cold | 0.496 | 55.66 | 0.66 | 4.38 | 4.14 |
| fast_hot_low | 0.689 | 58.93 | 1.18 | 7.71 | 8.47 |
| slow_passives_bcs | 0.937 | 63.84 | 1.22 | 4.32 | 6.76 |
| fast_passives_wcs | 0.680 | 57.43 | 0.91 | 5.93 | 4.05 |

Settling, stability and start-up hold at every crossing. The UGA input capacitance spread holds at the sign-off corners and at three crossings, but misses its 8 fF at slow_hot and fast_hot_low, both at 1.08 V and 105 C, by 0.12 and 0.47 fF. It stands in signoff/pending as a project item.

In the edges bench the PH1 VCM line was off 0.69 to 1.75 ns after PH1 fell, and the node line started 11.4 to 19.4 ns after it, so the lines kept their order at every crossing. The bottom line pb stayed within 3.7 mV of VDD through each PH2 start.

## Large-step ring

`make ring_large CORNER=typical` drives the filter with a carrier at the full input range, 0.9 Vpp at 1.2 V, so that o1 and o2 cross both input pairs' turn-off points, and cuts it to VDD/2 near a positive peak after 4.2 periods. The post fits the free decay after the cut. On commit e462ed8 it read 9.622 kHz and Q = 5.485, against 9.834 kHz and Q = 5.596 from the 0.3 V step of the ring bench on the same capacitors. The large swing lowers f0 by 2.2% and Q by 2.0%, which is the level dependence that also holds the carrier's gain down at 0.6 Vpp. On commit fa1dd00, with the UGA's input cut and the capacitors solved again, it read 9.799 kHz and Q = 5.542, against 9.782 kHz and Q = 5.526 from the ring bench on commit 3e680ee with the same capacitors, so the large swing now moves f0 by +0.2% and Q by +0.3%.
