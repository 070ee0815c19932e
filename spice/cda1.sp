* Section 1 of the composite delay-and-add biquad: UGA1 with C1, Cs1, Co1 and C3
.subckt cda1 vin x1 inn o1 o2 vcm p1 p1_b p1n p1n_b p1e p1e_b p2 p2_b p2n p2n_b p2e p2e_b pb ch ch_b ib vdd vss
xuga x1 inn o1 ch ch_b ib vdd vss uga
xcaps c1_top c1_bottom cs1_top cs1_bottom co1_top vss c3_top c3_bottom caps1
xwires x1 c1_top cs1_top co1_top c3_top vss wires1

* C1, one unit: VIN onto x1 in PH1, reset in PH2
xc1_top_x1 c1_top x1 p1n p1n_b vdd vss tg
xc1_bottom_vin c1_bottom vin p1 p1_b vdd vss tg
xc1_top_vcm c1_top vcm p2e p2e_b vdd vss tg
xc1_bottom_vcm c1_bottom vcm p2e p2e_b vdd vss tg

* Cs1, two units: holds o1 from PH2 into x1, bottom released first at the end of PH2
xcs1_top_x1_0 cs1_top x1 p1n p1n_b vdd vss tg
xcs1_top_x1_1 cs1_top x1 p1n p1n_b vdd vss tg
xcs1_top_o1_0 cs1_top o1 p2 p2_b vdd vss tg
xcs1_top_o1_1 cs1_top o1 p2 p2_b vdd vss tg
* at VSS the channel charge does not depend on the signal, 0.2 kohm against 4.4 pF
Xcs1_bottom cs1_bottom pb vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* Plate-side dummies, half a unit for each o1 unit. With pb open the plate pair floats on its
* parasitics, so the o1 switch's channel would otherwise split onto it and follow the level.
xdummy_cs1_top_0 cs1_top cs1_top p2_b p2 vdd vss tg wn=0.5u wp=1.25u
xdummy_cs1_top_1 cs1_top cs1_top p2_b p2 vdd vss tg wn=0.5u wp=1.25u

* Co1, two units: reset in PH1, onto x1 in PH2
xco1_top_vcm_0 co1_top vcm p1e p1e_b vdd vss tg
xco1_top_vcm_1 co1_top vcm p1e p1e_b vdd vss tg
xco1_top_x1_0 co1_top x1 p2n p2n_b vdd vss tg
xco1_top_x1_1 co1_top x1 p2n p2n_b vdd vss tg

* C3, four units a side for about 4 kohm, 2 kohm to o1: samples o2 in PH1, between x1 and o1 in PH2
xc3_top_o2_0 c3_top o2 p1 p1_b vdd vss tg
xc3_top_o2_1 c3_top o2 p1 p1_b vdd vss tg
xc3_top_o2_2 c3_top o2 p1 p1_b vdd vss tg
xc3_top_o2_3 c3_top o2 p1 p1_b vdd vss tg
* Plate-side dummies, half a unit for each o2 unit. The bottom has left VCM on p1e, so the top
* floats with it when p1 opens.
xdummy_c3_top_0 c3_top c3_top p1_b p1 vdd vss tg wn=0.5u wp=1.25u
xdummy_c3_top_1 c3_top c3_top p1_b p1 vdd vss tg wn=0.5u wp=1.25u
xdummy_c3_top_2 c3_top c3_top p1_b p1 vdd vss tg wn=0.5u wp=1.25u
xdummy_c3_top_3 c3_top c3_top p1_b p1 vdd vss tg wn=0.5u wp=1.25u
xc3_bottom_vcm_0 c3_bottom vcm p1e p1e_b vdd vss tg
xc3_bottom_vcm_1 c3_bottom vcm p1e p1e_b vdd vss tg
xc3_bottom_vcm_2 c3_bottom vcm p1e p1e_b vdd vss tg
xc3_bottom_vcm_3 c3_bottom vcm p1e p1e_b vdd vss tg
xc3_top_x1_0 c3_top x1 p2n p2n_b vdd vss tg
xc3_top_x1_1 c3_top x1 p2n p2n_b vdd vss tg
xc3_top_x1_2 c3_top x1 p2n p2n_b vdd vss tg
xc3_top_x1_3 c3_top x1 p2n p2n_b vdd vss tg
* double width on the bottom side, whose resistance adds to the stretched PH2 settling
xc3_bottom_o1_0 c3_bottom o1 p2 p2_b vdd vss tg wn=2u wp=5u
xc3_bottom_o1_1 c3_bottom o1 p2 p2_b vdd vss tg wn=2u wp=5u
xc3_bottom_o1_2 c3_bottom o1 p2 p2_b vdd vss tg wn=2u wp=5u
xc3_bottom_o1_3 c3_bottom o1 p2 p2_b vdd vss tg wn=2u wp=5u

* Node-side dummies, both terminals on the input node and driven by the complement lines,
* so their channels form as the node switch opens and take up its share on the node.
xdummy_p1n_0 x1 x1 p1n_b p1n vdd vss tg wn=0.5u wp=1.25u
xdummy_p1n_1 x1 x1 p1n_b p1n vdd vss tg wn=0.5u wp=1.25u
xdummy_p1n_2 x1 x1 p1n_b p1n vdd vss tg wn=0.5u wp=1.25u
xdummy_p2n_0 x1 x1 p2n_b p2n vdd vss tg wn=0.5u wp=1.25u
xdummy_p2n_1 x1 x1 p2n_b p2n vdd vss tg wn=0.5u wp=1.25u
xdummy_p2n_2 x1 x1 p2n_b p2n vdd vss tg wn=0.5u wp=1.25u
xdummy_p2n_3 x1 x1 p2n_b p2n vdd vss tg wn=0.5u wp=1.25u
xdummy_p2n_4 x1 x1 p2n_b p2n vdd vss tg wn=0.5u wp=1.25u
xdummy_p2n_5 x1 x1 p2n_b p2n vdd vss tg wn=0.5u wp=1.25u
.ends cda1
