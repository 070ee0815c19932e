Bias start-up from fast and slow supply ramps

* supplies
Vref vdd_ref 0 {vdd}
Vfast fast_src 0 pwl(0 0 1u 0 2u {vdd})
Vslow slow_src 0 pwl(0 0 1u 0 1001u {vdd})
Rfast fast_src vdd_fast 10
Rslow slow_src vdd_slow 10

* running reference
Xref ref1 ref2 ref3 ref_vcm vdd_ref 0 bias
Vpref ref1 ref_load1 0
Xlr1 ref_load1 ref_load1 vdd_ref vdd_ref sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xlr2 ref2 ref2 vdd_ref vdd_ref sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xlr3 ref3 ref3 vdd_ref vdd_ref sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xcr ref_vcm 0 cap_cmim w=5u l=5u
.nodeset v(xref.nmain)=0.32 v(xref.pgate)=0.6

* fast ramp
Xfast fast1 fast2 fast3 fast_vcm vdd_fast 0 bias
Vpfast fast1 fast_load1 0
Xlf1 fast_load1 fast_load1 vdd_fast vdd_fast sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xlf2 fast2 fast2 vdd_fast vdd_fast sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xlf3 fast3 fast3 vdd_fast vdd_fast sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xcf fast_vcm 0 cap_cmim w=5u l=5u

* slow ramp
Xslow slow1 slow2 slow3 slow_vcm vdd_slow 0 bias
Vpslow slow1 slow_load1 0
Xls1 slow_load1 slow_load1 vdd_slow vdd_slow sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xls2 slow2 slow2 vdd_slow vdd_slow sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xls3 slow3 slow3 vdd_slow vdd_slow sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xcs slow_vcm 0 cap_cmim w=5u l=5u

.control
set num_threads=1
save v(vdd_fast) v(vdd_slow) i(vpref) i(vpfast) i(vpslow)

* reference current from the running state
op
let iref = -i(vpref)
let ib_ua = iref*1e6
echo "ib_ua = $&ib_ua"
set iref_value = $&iref

* both ramps in one run
tran 0.1u 1100u 0 0.2u
let iref = $iref_value
let tend = 1100
let vfin = v(vdd_fast)[length(time)-1]
meas tran t90_fast when v(vdd_fast)=0.9*vfin rise=1
meas tran t90_slow when v(vdd_slow)=0.9*vfin rise=1

* last time outside 10 percent, counted from 90 percent of VDD
let err_fast = abs(-i(vpfast)/iref - 1)
let err_slow = abs(-i(vpslow)/iref - 1)
let late_fast = time*(err_fast gt 0.1)
let late_slow = time*(err_slow gt 0.1)
let start_fast = (vecmax(late_fast) - t90_fast)*1e6
let start_slow = (vecmax(late_slow) - t90_slow)*1e6
if start_fast lt 0
  let start_fast = 0
end
if start_slow lt 0
  let start_slow = 0
end

* A reference below 0.5 uA means the running state was not found, so both ramps fail.
let last = length(time)-1
if (err_fast[last] gt 0.1) or (iref lt 0.5u)
  let start_fast = tend
end
if (err_slow[last] gt 0.1) or (iref lt 0.5u)
  let start_slow = tend
end
echo "start_us = $&start_fast"
echo "start_us = $&start_slow"
.endc
.end
