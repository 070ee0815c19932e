Transmission gate terminal capacitance for the sizing request
.param vdd=1.2
vdd vdd 0 {vdd}
vss vss 0 0
vb b 0 dc {vdd/2}

* one gate off, one on, each driven at terminal a
voff a_off 0 dc {vdd/2} ac 1
xoff a_off b vss vdd vdd vss tg
von a_on 0 dc {vdd/2} ac 1
xon a_on b vdd vss vdd vss tg

* the half-size gate from the tops of Co2, C5 and C6 to x2, off and on
vsmall_off a_small_off 0 dc {vdd/2} ac 1
xsmall_off a_small_off b vss vdd vdd vss tg wn=0.5u wp=1.25u
vsmall_on a_small_on 0 dc {vdd/2} ac 1
xsmall_on a_small_on b vdd vss vdd vss tg wn=0.5u wp=1.25u

* a half-size dummy on the input node, off while its node switch is on, and on
vdummy_off a_dummy_off 0 dc {vdd/2} ac 1
xdummy_off a_dummy_off a_dummy_off vss vdd vdd vss tg wn=0.5u wp=1.25u
vdummy_on a_dummy_on 0 dc {vdd/2} ac 1
xdummy_on a_dummy_on a_dummy_on vdd vss vdd vss tg wn=0.5u wp=1.25u

.control
ac lin 1 1meg 1meg
let off = imag(-i(voff))/(2*pi*1e6)*1e15
let extra = imag(-i(von))/(2*pi*1e6)*1e15 - off
echo "off_ff = $&off"
echo "on_extra_ff = $&extra"
let small_off = imag(-i(vsmall_off))/(2*pi*1e6)*1e15
let small_extra = imag(-i(vsmall_on))/(2*pi*1e6)*1e15 - small_off
echo "small_off_ff = $&small_off"
echo "small_on_extra_ff = $&small_extra"
let dummy_off = imag(-i(vdummy_off))/(2*pi*1e6)*1e15
let dummy_on = imag(-i(vdummy_on))/(2*pi*1e6)*1e15
echo "dummy_off_ff = $&dummy_off"
echo "dummy_on_ff = $&dummy_on"
.endc
.end
