* Section 2 of the composite delay-and-add biquad: UGA2 with C4, Cs2, Co2, C5 and C6
.subckt cda2 o1 x2 inn o2 vin vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b ch ch_b ib vdd vss
xuga x2 inn o2 ch ch_b ib vdd vss uga
xcaps c4_top c4_bottom cs2_top vss co2_top vss c5_top c5_bottom c6_top c6_bottom caps2
xwires x2 c4_top cs2_top co2_top c5_top c6_top vss wires2

* C4, two units: o1 onto x2 in PH1, reset in PH2
xc4_top_x2_0 c4_top x2 p1 p1_b vdd vss tg
xc4_top_x2_1 c4_top x2 p1 p1_b vdd vss tg
xc4_bottom_o1_0 c4_bottom o1 p1 p1_b vdd vss tg
xc4_bottom_o1_1 c4_bottom o1 p1 p1_b vdd vss tg
xc4_top_vcm_0 c4_top vcm p2e p2e_b vdd vss tg
xc4_top_vcm_1 c4_top vcm p2e p2e_b vdd vss tg
xc4_bottom_vcm_0 c4_bottom vcm p2e p2e_b vdd vss tg
xc4_bottom_vcm_1 c4_bottom vcm p2e p2e_b vdd vss tg

* Cs2, one unit: holds o2 from PH2 into x2
xcs2_top_x2 cs2_top x2 p1 p1_b vdd vss tg
xcs2_top_o2 cs2_top o2 p2 p2_b vdd vss tg

* Co2, two units: reset in PH1, onto x2 in PH2
xco2_top_vcm_0 co2_top vcm p1e p1e_b vdd vss tg
xco2_top_vcm_1 co2_top vcm p1e p1e_b vdd vss tg
xco2_top_x2_0 co2_top x2 p2 p2_b vdd vss tg
xco2_top_x2_1 co2_top x2 p2 p2_b vdd vss tg

* C5, two units: samples o1 in PH1, between x2 and o2 in PH2
xc5_top_vcm_0 c5_top vcm p1e p1e_b vdd vss tg
xc5_top_vcm_1 c5_top vcm p1e p1e_b vdd vss tg
xc5_bottom_o1_0 c5_bottom o1 p1 p1_b vdd vss tg
xc5_bottom_o1_1 c5_bottom o1 p1 p1_b vdd vss tg
xc5_top_x2_0 c5_top x2 p2 p2_b vdd vss tg
xc5_top_x2_1 c5_top x2 p2 p2_b vdd vss tg
xc5_bottom_o2_0 c5_bottom o2 p2 p2_b vdd vss tg
xc5_bottom_o2_1 c5_bottom o2 p2 p2_b vdd vss tg

* C6, one unit: samples VIN in PH1, between x2 and o2 in PH2
xc6_top_vcm c6_top vcm p1e p1e_b vdd vss tg
xc6_bottom_vin c6_bottom vin p1 p1_b vdd vss tg
xc6_top_x2 c6_top x2 p2 p2_b vdd vss tg
xc6_bottom_o2 c6_bottom o2 p2 p2_b vdd vss tg
.ends cda2
