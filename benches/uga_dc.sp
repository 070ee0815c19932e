UGA follower DC sweep in both chop states
.param vdd=1.2
.csparam vdd_level={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
xbias ib_uga1 ib_uga2 ib_vcm vcm_raw vdd vss bias

* chop from two inverters
vchop chop_set 0 {vdd}
Xinv1n chop_b chop_set vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xinv1p chop_b chop_set vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xinv2n chop chop_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xinv2p chop chop_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* input from 1 kohm
vin source 0 0.6
rsource source inp 1k

xdut inp out out chop chop_b ib_uga1 vdd vss uga

* VOUT pin load
Xload out vss cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
let bottom = 0.15
let top = vdd_level - 0.15
let middle = vdd_level / 2

* 10 mV steps or just under, so that the sweep ends on VDD - 0.15 V itself. An even number
* of steps puts mid-supply on a sweep point.
let intervals = 2 * ceil((top - bottom) / 0.02 - 1e-6)
let level_step = (top - bottom) / intervals

* chop high, then chop low
alter vchop dc=$&vdd_level
dc vin $&bottom $&top $&level_step
alter vchop dc=0
dc vin $&bottom $&top $&level_step

let level = dc1.v(source)
let in_level = dc1.v(inp)
let out_high = dc1.v(out)
let out_low = dc2.v(out)
let points = length(out_low)
let last_error = abs(level[points - 1] - top)
if last_error > 1e-9
  echo sweep ends at $&level[points - 1] V, not at $&top V, so no gain is judged
  quit 1
end

* Offsets at mid-supply from the sweeps. Each operating point from the all-zero start costs
* as much as a whole sweep, so the bench takes no separate ones.
let centre = intervals / 2
let centre_error = abs(level[centre] - middle)
if centre_error > 1e-9
  echo sweep point $&centre is at $&level[centre] V, not at mid-supply, so no offset is judged
  quit 1
end
let offset_high = (dc1.v(out)[centre] - dc1.v(inp)[centre]) * 1000
let offset_low = (dc2.v(out)[centre] - dc2.v(inp)[centre]) * 1000

* One-state offsets at the ends of the range, where one input pair works alone
let last = points - 1
let offset_bottom = (dc1.v(out)[0] - dc1.v(inp)[0]) * 1000
let offset_top = (dc1.v(out)[last] - dc1.v(inp)[last]) * 1000

* slope between every pair of adjacent levels
let k = 0
let gain_high_min = 10
let gain_low_min = 10
while k < points - 1
  let step = in_level[k+1] - in_level[k]
  let gain_high = (out_high[k+1] - out_high[k]) / step
  let gain_low = (out_low[k+1] - out_low[k]) / step
  let gain_mean = (gain_high + gain_low) / 2
  if gain_high < gain_high_min
    let gain_high_min = gain_high
  end
  if gain_low < gain_low_min
    let gain_low_min = gain_low
  end
  echo gain = $&gain_mean
  let k = k + 1
end

let residual = (offset_high + offset_low) / 2
echo offset_mv = $&offset_high
echo offset_bottom_mv = $&offset_bottom
echo offset_top_mv = $&offset_top
echo residual_offset_mv = $&residual
echo gain_high_min = $&gain_high_min
echo gain_low_min = $&gain_low_min
echo gain_points = $&points
.endc
.end
