* Two kit cells with their pins in another order, one split over a continuation line
.subckt sg13g2_inv_1 VDD A
+ Y VSS
.ends
.subckt sg13g2_dfrbpq_1 D CLK Q RESET_B VSS VDD
.ends
