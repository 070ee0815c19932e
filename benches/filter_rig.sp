* Host around Docub: supply, phases, reset, loads and the pickup's source resistance
.include ../spice/docub.sp
.param vdd=1.2
.param period=5u phase=2.3u edge=4n start=1u

* supply ramps up, since the operating point of the whole chip at full supply does not converge,
* and it settles before the first clock edge at 1 us
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0

* non-overlapping phases, 0.2 us gaps, through 50 ohm host drivers
vph1 ph1_host 0 pulse(0 {vdd} {start} {edge} {edge} {phase-edge} {period})
vph2 ph2_host 0 pulse(0 {vdd} {start+period/2} {edge} {edge} {phase-edge} {period})
rph1 ph1_host ph1 50
rph2 ph2_host ph2 50
* pad, ESD and wiring of each clock pin
cph1 ph1 0 1p
cph2 ph2 0 1p

* reset released after three periods
vreset reset_host 0 pwl(0 0 15u 0 15.004u {vdd})
rreset reset_host rst_n 1k

* host loads
cvout vout 0 2p
ctestout testout 0 10p
rtestout testout 0 1meg

* pickup source resistance
rsource src vin 1k

xdut vin vout testin testout ph1 ph2 tsel0 tsel1 rst_n vdd vss docub
