* Section 1 of the composite delay-and-add biquad: UGA1 with C1, Cs1, Co1 and C3
.subckt cda1 vin x1 inn o1 o2 vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b ch ch_b ib vdd vss
xuga x1 inn o1 ch ch_b ib vdd vss uga
xcaps c1_top c1_bottom cs1_top vss co1_top vss c3_top c3_bottom caps1
xwires x1 c1_top cs1_top co1_top c3_top vss wires1

* C1, one unit: VIN onto x1 in PH1, reset in PH2
xc1_top_x1 c1_top x1 p1 p1_b vdd vss tg
xc1_top_vcm c1_top vcm p2e p2e_b vdd vss tg
xc1_bottom_vin c1_bottom vin p1 p1_b vdd vss tg
xc1_bottom_vcm c1_bottom vcm p2e p2e_b vdd vss tg

* Cs1, two units: holds o1 from PH2 into x1
xcs1_top_x1_0 cs1_top x1 p1 p1_b vdd vss tg
xcs1_top_x1_1 cs1_top x1 p1 p1_b vdd vss tg
xcs1_top_o1_0 cs1_top o1 p2 p2_b vdd vss tg
xcs1_top_o1_1 cs1_top o1 p2 p2_b vdd vss tg

* Co1, two units: reset in PH1, onto x1 in PH2
xco1_top_vcm_0 co1_top vcm p1e p1e_b vdd vss tg
xco1_top_vcm_1 co1_top vcm p1e p1e_b vdd vss tg
xco1_top_x1_0 co1_top x1 p2 p2_b vdd vss tg
xco1_top_x1_1 co1_top x1 p2 p2_b vdd vss tg

* C3, four units for 4 kohm: samples o2 in PH1, between x1 and o1 in PH2
xc3_top_o2_0 c3_top o2 p1 p1_b vdd vss tg
xc3_top_o2_1 c3_top o2 p1 p1_b vdd vss tg
xc3_top_o2_2 c3_top o2 p1 p1_b vdd vss tg
xc3_top_o2_3 c3_top o2 p1 p1_b vdd vss tg
xc3_bottom_vcm_0 c3_bottom vcm p1e p1e_b vdd vss tg
xc3_bottom_vcm_1 c3_bottom vcm p1e p1e_b vdd vss tg
xc3_bottom_vcm_2 c3_bottom vcm p1e p1e_b vdd vss tg
xc3_bottom_vcm_3 c3_bottom vcm p1e p1e_b vdd vss tg
xc3_top_x1_0 c3_top x1 p2 p2_b vdd vss tg
xc3_top_x1_1 c3_top x1 p2 p2_b vdd vss tg
xc3_top_x1_2 c3_top x1 p2 p2_b vdd vss tg
xc3_top_x1_3 c3_top x1 p2 p2_b vdd vss tg
xc3_bottom_o1_0 c3_bottom o1 p2 p2_b vdd vss tg
xc3_bottom_o1_1 c3_bottom o1 p2 p2_b vdd vss tg
xc3_bottom_o1_2 c3_bottom o1 p2 p2_b vdd vss tg
xc3_bottom_o1_3 c3_bottom o1 p2 p2_b vdd vss tg
.ends cda1
