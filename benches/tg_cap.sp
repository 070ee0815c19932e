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

.control
ac lin 1 1meg 1meg
let off = imag(-i(voff))/(2*pi*1e6)*1e15
let extra = imag(-i(von))/(2*pi*1e6)*1e15 - off
echo "off_ff = $&off"
echo "on_extra_ff = $&extra"
.endc
.end
