* Class-AB VCM reference follower
.subckt vcmamp inp inn out ib vdd vss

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

* NMOS input pair
* gm/ID 19 at 2.5 uA
Xn1 fold_na inn tail_n vss sg13_lv_nmos w=3u l=2u as=0.9p ad=0.9p ps=6.6u pd=6.6u
Xn2 fold_nb inp tail_n vss sg13_lv_nmos w=3u l=2u as=0.9p ad=0.9p ps=6.6u pd=6.6u
Xntail tail_n bias_n vss vss sg13_lv_nmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u

* summing stage, 5 uA sources and 2.5 uA branches
Xptopa fold_na ib vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
Xptopb fold_nb ib vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
Xnbota fold_pa mirror vss vss sg13_lv_nmos w=1.5u l=2u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xnbotb fold_pb mirror vss vss sg13_lv_nmos w=1.5u l=2u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* cascodes, weak inversion
Xpcasa float_l casc_p fold_na vdd sg13_lv_pmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u
Xpcasb gate_p casc_p fold_nb vdd sg13_lv_pmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u
Xncasa mirror casc_n fold_pa vss sg13_lv_nmos w=8u l=3u as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xncasb gate_n casc_n fold_pb vss sg13_lv_nmos w=8u l=3u as=2.4p ad=2.4p ps=16.6u pd=16.6u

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

* Miller compensation, 2 pF each for the 38 pF switched load
Xccp gate_p out cap_cmim w=36.5u l=36.5u
Xccn gate_n out cap_cmim w=36.5u l=36.5u
.ends vcmamp

* The loop bench breaks the follower loop on vcmamp itself.
.subckt vcmbuf in out ib vdd vss
xamp in out out ib vdd vss vcmamp
.ends vcmbuf
