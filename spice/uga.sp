* Chopper-stabilised rail-to-rail class-AB unity-gain amplifier
.subckt uga inp inn out chop chop_b ib vdd vss

* bias reference
* diode on ib, 5 uA
Xpref ib ib vdd vdd sg13_lv_pmos w=10u l=2u as=3p ad=3p ps=20.6u pd=20.6u
* 2.5 uA into the NMOS reference diode
Xpnref bias_n ib vdd vdd sg13_lv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xnref bias_n bias_n vss vss sg13_lv_nmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* cascode gate biases
* narrow diodes, 0.2 V above the cascodes for the source devices' saturation
Xpcn casc_n ib vdd vdd sg13_lv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xncn casc_n casc_n vss vss sg13_lv_nmos w=0.5u l=3u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xncp casc_p bias_n vss vss sg13_lv_nmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xpcp casc_p casc_p vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* class-AB gate biases
* replicas of the output and class-AB devices, 2.5 uA each
Xpabn ab_n ib vdd vdd sg13_lv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xnabr ab_n ab_n stack_n vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xnoutr stack_n stack_n vss vss sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xnabp ab_p bias_n vss vss sg13_lv_nmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
* wells on their sources, and weak inversion, so that two VSG fit at 1.08 V ss -40 C
Xpabr ab_p ab_p stack_p stack_p sg13_lv_pmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u
Xpoutr stack_p stack_p vdd vdd sg13_lv_pmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u

* takeover references
Xpvn ref_n ib vdd vdd sg13_lv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xnvn ref_n ref_n vss vss sg13_lv_nmos w=1.5u l=4u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xnvp ref_p bias_n vss vss sg13_lv_nmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xpvp ref_p ref_p vdd vdd sg13_lv_pmos w=2.5u l=2u as=0.75p ad=0.75p ps=5.6u pd=5.6u

* input chopper
* small, since the channel of a closed gate loads inp without bootstrap; long for no mid-supply gap
* PMOS at 0.4 um, since its channel is the larger part of inp's capacitance above VCM
Xcn1 inn chop gate_a vss sg13_lv_nmos w=0.3u l=0.4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xcp1 inn chop_b gate_a vdd sg13_lv_pmos w=0.4u l=0.4u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xcn2 inp chop gate_b vss sg13_lv_nmos w=0.3u l=0.4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xcp2 inp chop_b gate_b vdd sg13_lv_pmos w=0.4u l=0.4u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xcn3 inp chop_b gate_a vss sg13_lv_nmos w=0.3u l=0.4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xcp3 inp chop gate_a vdd sg13_lv_pmos w=0.4u l=0.4u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xcn4 inn chop_b gate_b vss sg13_lv_nmos w=0.3u l=0.4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xcp4 inn chop gate_b vdd sg13_lv_pmos w=0.4u l=0.4u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* NMOS input pair
* 2.9 um2 each, so that the pair's gate capacitance, which leaves inp as the pair turns off,
* stays within the input capacitance budget over the swing. The chopper carries the offset.
Xn1 fold_na gate_a tail_n vss sg13_lv_nmos w=2.1u l=1.4u as=0.63p ad=0.63p ps=4.8u pd=4.8u
Xn2 fold_nb gate_b tail_n vss sg13_lv_nmos w=2.1u l=1.4u as=0.63p ad=0.63p ps=4.8u pd=4.8u
Xntail tail_n bias_n vss vss sg13_lv_nmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u

* PMOS input pair
* wells on the tail, 1.2 um2 each for the input capacitance budget
Xp1 fold_pa gate_a tail_p tail_p sg13_lv_pmos w=1.8u l=0.65u as=0.54p ad=0.54p ps=4.2u pd=4.2u
Xp2 fold_pb gate_b tail_p tail_p sg13_lv_pmos w=1.8u l=0.65u as=0.54p ad=0.54p ps=4.2u pd=4.2u
Xptail tail_p ib vdd vdd sg13_lv_pmos w=10u l=2u as=3p ad=3p ps=20.6u pd=20.6u

* current switches
* A pair that runs out of common-mode range hands its tail current to these, so the summing
* stage currents, and with them its systematic offset, stay constant across the takeover.
* Near 0.15 V they carry the whole NMOS tail, and any split between them is offset at the PMOS
* pair's input. They work in weak inversion, so only area lowers it: 96 um2 each at the pair's W/L,
* which keeps the takeover point.
Xnda fold_na ref_n tail_n vss sg13_lv_nmos w=12u l=8u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xndb fold_nb ref_n tail_n vss sg13_lv_nmos w=12u l=8u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xpda fold_pa ref_p tail_p tail_p sg13_lv_pmos w=4u l=1.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xpdb fold_pb ref_p tail_p tail_p sg13_lv_pmos w=4u l=1.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* summing stage sources, 5 uA each
Xptopa fold_na ib vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
Xptopb fold_nb ib vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
* 35 um2 each, since their mismatch adds to the smaller pairs' offset where one pair works alone.
* W/L stays at 0.55 for the 0.3 V saturation voltage that fits under the PMOS pair at ff 105 C.
Xnbota fold_pa mirror vss vss sg13_lv_nmos w=4.4u l=8u as=1.32p ad=1.32p ps=9.4u pd=9.4u
Xnbotb fold_pb mirror vss vss sg13_lv_nmos w=4.4u l=8u as=1.32p ad=1.32p ps=9.4u pd=9.4u

* cascodes, weak inversion
Xpcasa drain_pa casc_p fold_na vdd sg13_lv_pmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u
Xpcasb drain_pb casc_p fold_nb vdd sg13_lv_pmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u
Xncasa drain_na casc_n fold_pa vss sg13_lv_nmos w=8u l=3u as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xncasb drain_nb casc_n fold_pb vss sg13_lv_nmos w=8u l=3u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* output chopper
* It swaps the cascode drains between the mirror and output branches, so the cascodes change
* sign with the pairs. At the folding nodes their mismatch would stay unchopped.
Xswpa drain_pa chop_b float_l vdd sg13_lv_pmos w=2u l=0.3u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xswna drain_pa chop float_l vss sg13_lv_nmos w=1u l=0.3u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xswpb drain_pb chop_b gate_p vdd sg13_lv_pmos w=2u l=0.3u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xswnb drain_pb chop gate_p vss sg13_lv_nmos w=1u l=0.3u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xswpc drain_pa chop gate_p vdd sg13_lv_pmos w=2u l=0.3u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xswnc drain_pa chop_b gate_p vss sg13_lv_nmos w=1u l=0.3u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xswpd drain_pb chop float_l vdd sg13_lv_pmos w=2u l=0.3u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xswnd drain_pb chop_b float_l vss sg13_lv_nmos w=1u l=0.3u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xswne drain_na chop mirror vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xswnf drain_nb chop gate_n vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xswng drain_na chop_b gate_n vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xswnh drain_nb chop_b mirror vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* mirror branch source, twice the class-AB PMOS for equal VSG
Xpfl mirror ab_p float_l float_l sg13_lv_pmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u

* class-AB control
Xnab gate_p ab_n gate_n vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xpab gate_n ab_p gate_p gate_p sg13_lv_pmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u

* output stage
* weak inversion at ss -40 C, so that VGS,n + VSG,p leaves 0.2 V to the class-AB control
Xpouta out gate_p vdd vdd sg13_lv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u
Xpoutb out gate_p vdd vdd sg13_lv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u
Xpoutc out gate_p vdd vdd sg13_lv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u
Xpoutd out gate_p vdd vdd sg13_lv_pmos w=10u l=0.5u as=3p ad=3p ps=20.6u pd=20.6u
Xnouta out gate_n vss vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* Miller compensation
* The larger bottom sources have four times the gate area and cost 8 degrees of margin at
* fast_hot. Triode devices in series with the capacitors give a zero that takes back the phase. They read 11 to 13 kohm at fast_hot, and the
* PMOS one up to 55 kohm at slow_cold, where the margin is largest.
Xzp gate_p vss zero_p vdd sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xzn gate_n vdd zero_n vss sg13_lv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* 20 um for the PH2 settling into C3 at slow_cold, which the 3.9 stretch makes the longest
Xccp zero_p out cap_cmim w=20u l=20u
Xccn zero_n out cap_cmim w=20u l=20u
.ends uga
