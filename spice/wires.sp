* Estimated wire loads of the undrawn sections. Drop a section's instance once that section is drawn.
* Plain capacitors stand for wiring here, since no device of the kit models a wire.

.subckt wires1 x1 c1_top cs1_top co1_top c3_top vss
* input node, 10 fF budget
cx1 x1 vss 10f
* top-plate nets, about 20 um of Metal2 each
cc1 c1_top vss 2f
ccs1 cs1_top vss 2f
cco1 co1_top vss 2f
cc3 c3_top vss 3f
.ends wires1

.subckt wires2 x2 c4_top cs2_top t2 vss
* input node, 10 fF budget
cx2 x2 vss 10f
* top-plate nets
cc4 c4_top vss 2f
ccs2 cs2_top vss 2f
* tops of Co2, C5 and C6, one net across the three arrays
ct2 t2 vss 6f
.ends wires2
