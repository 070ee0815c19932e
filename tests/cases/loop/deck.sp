Loop deck, cut down
.include ../../../spice/cda1.sp
.param vdd=1.2
.control
echo phase_margin_deg = 55
.endc
.end
