# Sizing request with round parasitic values, for the solver's tests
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

[[parasitic]]
at = "x1"
part = "UGA input"
ff = 10
source = "round test value"

[[parasitic]]
at = "x2"
part = "wiring"
ff = 10
source = "wiring estimate"

[[parasitic]]
at = "c3"
part = "switch junctions"
ff = 8
source = "round test value"
