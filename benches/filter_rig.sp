* Host around Docub: supply, phases, reset, loads and the pickup's source resistance
.include ../spice/docub.sp
.param vdd=1.2
.param period=5u phase=2.3u edge=4n start=1u

.include clocks.sp

* reset released after three periods
vreset reset_host 0 pwl(0 0 15u 0 15.004u {vdd})
rreset reset_host rst_n 1k

* host loads
cvout vout 0 2p
ctestout testout 0 10p
rtestout testout 0 1meg

* pickup source resistance
rsource src vin 1k

* Test control in Icarus through d_cosim. Its bridges read the host's pins at half the supply,
* and drive the core's kit buffers, which switch at the corner's own supply.
.model tctl_pins adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model tctl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tctl/tctl_cosim.vvp"]
.model tctl_outputs dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
apins [ph2 rst_n tsel0 tsel1] [ph2_logic rst_n_logic tsel0_logic tsel1_logic] tctl_pins
atctl [ph2_logic rst_n_logic tsel0_logic tsel1_logic]
+ [chop_bit run_bit test1_bit test2_bit observe_bit clear_bit] tctl_logic
aoutputs [chop_bit run_bit test1_bit test2_bit observe_bit clear_bit]
+ [chop_logic run_logic test1_logic test2_logic observe_logic clear_logic] tctl_outputs

xdut vin vout testin testout ph1 ph2 chop_logic run_logic test1_logic test2_logic observe_logic clear_logic
+ vdd vss docub_core
