UGA1 input capacitance as a follower at 10 kHz
.param vdd=1.2
.csparam vdd_level={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
xbias ib_uga1 ib_uga2 ib_vcm vcm_raw vdd vss bias

* chop high from two inverters
vchop chop_set 0 {vdd}
Xinv1n chop_b chop_set vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xinv1p chop_b chop_set vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xinv2n chop chop_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xinv2p chop chop_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* level and 10 kHz probe from 1 kohm
vin source 0 dc 0.6 ac 1
rsource source inp 1k

xdut inp inn out chop chop_b ib_uga1 vdd vss uga
xfb1 out inn vdd vss vdd vss tg
xfb2 out inn vdd vss vdd vss tg
xfb3 out inn vdd vss vdd vss tg
xfb4 out inn vdd vss vdd vss tg

* PH1 load of UGA1
xs41 out c4_bottom vdd vss vdd vss tg
xs42 out c4_bottom vdd vss vdd vss tg
Xc4 c4_top c4_bottom cap_cmim w=54.2u l=54.2u
Xcs2 c4_top vss cap_cmim w=39.2u l=39.2u
xs51 out c5_bottom vdd vss vdd vss tg
xs52 out c5_bottom vdd vss vdd vss tg
Xc5 vss c5_bottom cap_cmim w=64.8u l=64.8u
Xvout out vss cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
let top = vdd_level - 0.15
foreach level 0.15 0.3 0.45 0.6 0.75 0.9 top
  if $level eq top
    alter vin dc=$&top
  else
    alter vin dc=$level
  end
  ac lin 1 10k 10k
end

* admittance at inp from the source current, one run per level
let cin = vector(7)
let cin[0] = imag((ac1.v(source) - ac1.v(inp)) / 1k / ac1.v(inp))
let cin[1] = imag((ac2.v(source) - ac2.v(inp)) / 1k / ac2.v(inp))
let cin[2] = imag((ac3.v(source) - ac3.v(inp)) / 1k / ac3.v(inp))
let cin[3] = imag((ac4.v(source) - ac4.v(inp)) / 1k / ac4.v(inp))
let cin[4] = imag((ac5.v(source) - ac5.v(inp)) / 1k / ac5.v(inp))
let cin[5] = imag((ac6.v(source) - ac6.v(inp)) / 1k / ac6.v(inp))
let cin[6] = imag((ac7.v(source) - ac7.v(inp)) / 1k / ac7.v(inp))
let cin = cin / (2 * pi * 10e3) * 1e15
let k = 0
while k < 7
  let value = cin[k]
  echo cin_ff = $&value
  let k = k + 1
end
let mean = mean(cin)
echo cin_mean_ff = $&mean
let spread = maximum(cin) - minimum(cin)
echo cin_spread_ff = $&spread
.endc
.end
