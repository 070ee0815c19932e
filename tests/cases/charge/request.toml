# Sizing request of the switch-charge case, with round parasitics
[target]
fs_hz = 200e3
f0_hz = 10e3
q = 5
gain = 1

[noise]
vrms = 1.2e-3
temperature_c = 105

[gain]
uga1 = 0.9995
uga2 = 0.9995

[[gap]]
at = "x1"
ff = 30
source = "round test value"

[[gap]]
at = "x2"
ff = 25
source = "round test value"

[[parasitic]]
at = "x1"
part = "UGA input"
ff = 50
source = "round test value"

[[parasitic]]
at = "x2"
part = "UGA input"
ff = 40
source = "round test value"

[[parasitic]]
at = "c3"
part = "switch junctions"
ff = 80
source = "round test value"

[[parasitic]]
at = "cs1"
part = "switch junctions"
ff = 20
source = "round test value"
