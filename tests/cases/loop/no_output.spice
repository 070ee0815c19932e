* cda2 with its output port renamed
.subckt cda2 o1 x2 inn out vdd vss
xuga x2 inn out ch ch_b ib vdd vss uga
.ends cda2
