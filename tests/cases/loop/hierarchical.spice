* cda2 as its schematic, cut down
.subckt uga inp inn out chop chop_b ib vdd vss
Xpout out gate_p vdd vdd sg13_lv_pmos w=10u l=0.5u
.ends uga
.subckt cda2 o1 x2 inn o2 vdd vss
xuga x2 inn o2 ch ch_b ib vdd vss uga
xswitch c5_bottom o2 p2 p2_b vdd vss tg wn=1u wp=2.5u
.ends cda2
