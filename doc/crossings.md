# Crossings

Each block's shortest bench ran once at the crossings of the specification's ranges that the sign-off corners leave out. The corners are in `benches/records.toml`, and `make crossings` runs them outside CI, one sample and one core at a time. uga_dc is left out, since its locked row already runs slow and fast process both cold and hot at 1.08 V.

The figures below come from one run of each bench at each corner, made with `signoff sim benches/records.toml uga_loop uga_settle uga_cin bias_start edges --samples 0 --schematic`, on the schematic netlists with the capacitors of commit 57f5d0d. The drawn cda2 was being redrawn during the run, so the benches that hold cda2 ran on its schematic. The UGA, bias, phase driver, VCM buffer and test multiplexer are unchanged since.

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
| slow_hot | 1.022 | 62.03 | 2.49 | 5.81 | 29.03 |
| fast_cold | 0.404 | 56.85 | 0.66 | 4.38 | 21.67 |
| fast_hot_low | 0.510 | 58.87 | 1.18 | 7.71 | 27.95 |
| slow_passives_bcs | 0.751 | 62.12 | 1.22 | 4.32 | 25.88 |
| fast_passives_wcs | 0.500 | 57.95 | 0.91 | 5.93 | 22.42 |

Settling, stability and start-up hold at every crossing. The UGA input capacitance spread misses its 8 fF at every crossing, as it does at the sign-off corners, for the cause that signoff/pending gives for that row. Nothing new failed, so no row was added.

In the edges bench the PH1 VCM line was off 0.57 to 1.46 ns after PH1 fell, and the node line started 11.4 to 19.3 ns after it, so the lines kept their order at every crossing. The bottom line pb stayed within 1.3 mV of VDD through each PH2 start.

## Large-step ring

`make ring_large CORNER=typical` drives the filter with a carrier at the full input range, 0.9 Vpp at 1.2 V, so that o1 and o2 cross both input pairs' turn-off points, and cuts it to VDD/2 near a positive peak after 4.2 periods. The post fits the free decay after the cut. On commit e462ed8 it read 9.622 kHz and Q = 5.485, against 9.834 kHz and Q = 5.596 from the 0.3 V step of the ring bench on the same capacitors. The large swing lowers f0 by 2.2% and Q by 2.0%, which is the level dependence that also holds the carrier's gain down at 0.6 Vpp.
