* cda2 whose output carries switches alone
.subckt cda2 o1 x2 inn o2 vdd vss
xswitch c5_bottom o2 p2 p2_b vdd vss tg
C0 o2 vss 12.5f
.ends cda2
