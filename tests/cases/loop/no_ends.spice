* cda2 cut off before its end
.subckt cda2 o1 x2 inn o2 vdd vss
xuga x2 inn o2 ch ch_b ib vdd vss uga
