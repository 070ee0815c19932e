* cda2 flattened as an extraction writes it, cut down
.subckt cda2 o1 x2 inn o2 vdd vss
X0 o2 xuga_gate_p vdd vdd sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u
X1 o2 xuga_gate_n vss vss sg13_lv_nmos w=4u l=1u
X2 xuga_zero_p o2 cap_cmim l=20u w=20u
X3 c5_bottom p2_b o2 vdd sg13_lv_pmos w=2.5u l=0.4u
X4 o2 xuga_gate_p c5_bottom vss sg13_lv_nmos w=1u l=0.4u
X5 xuga_fold_pa xuga_gate_a xuga_tail_p
+ xuga_tail_p sg13_lv_pmos w=1.8u l=0.65u
X6 x2 inn x2 vss sg13_lv_nmos w=0.5u l=0.4u
C0 o2 vss 12.5f
C1 o2 xuga_gate_p 1.5f
.ends cda2
