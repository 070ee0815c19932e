# Crossings

Each block's shortest bench ran once at the crossings of the specification's ranges that the sign-off corners leave out. The corners are in `benches/records.toml`, and `make crossings` runs them outside CI, one sample and one core at a time. uga_dc is left out, since its locked row already runs slow and fast process both cold and hot at 1.08 V.

The figures below come from one run of each bench at each corner with `make crossings` on commit dfc6175, with the extracted cda2 and the schematic netlists of the other blocks, after the UGA's current switches and summing stage sources grew for the one-state offset and its compensation took a zero. uga_settle at slow_hot had not finished after 30 minutes there, since the sign-off run loaded the machine at the same time, so its figure comes from `signoff sim benches/records.toml uga_settle --samples 0 --corner slow_hot` on the capacitors of commit 9b7a5d4, which the UGA of commit dfc6175 also drives.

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
| slow_hot | 1.295 | 62.03 | 2.49 | 5.81 | 8.56 |
| fast_cold | 0.407 | 52.09 | 0.66 | 4.38 | 4.14 |
| fast_hot_low | 0.646 | 58.92 | 1.18 | 7.71 | 9.03 |
| slow_passives_bcs | 0.933 | 63.84 | 1.22 | 4.32 | 5.46 |
| fast_passives_wcs | 0.514 | 59.19 | 0.91 | 5.93 | 4.49 |

Settling, stability and start-up hold at every crossing. The UGA input capacitance spread holds at the sign-off corners and at three crossings, but misses its 8 fF at slow_hot and fast_hot_low, both at 1.08 V and 105 C, by 0.56 and 1.03 fF. The larger current switches of commit 1cc365a add about 0.5 fF of that at both corners (8.12 and 8.47 fF with the old switches). It stands in signoff/pending as a project item.

In the edges bench the PH1 VCM line was off 0.68 to 1.72 ns after PH1 fell, and the node line started 11.4 to 19.4 ns after it, so the lines kept their order at every crossing. The bottom line pb stayed within 2.8 mV of VDD through each PH2 start.

## Large-step ring

`make ring_large CORNER=typical` drives the filter with a carrier at the full input range, 0.9 Vpp at 1.2 V, so that o1 and o2 cross both input pairs' turn-off points, and cuts it to VDD/2 near a positive peak after 4.2 periods. The post fits the free decay after the cut. On commit e462ed8 it read 9.622 kHz and Q = 5.485, against 9.834 kHz and Q = 5.596 from the 0.3 V step of the ring bench on the same capacitors. The large swing lowers f0 by 2.2% and Q by 2.0%, which is the level dependence that also holds the carrier's gain down at 0.6 Vpp. On commit fa1dd00, with the UGA's input cut and the capacitors solved again, it read 9.799 kHz and Q = 5.542, against 9.782 kHz and Q = 5.526 from the ring bench on commit 3e680ee with the same capacitors, so the large swing now moves f0 by +0.2% and Q by +0.3%.
