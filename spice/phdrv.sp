* Phase drivers, three lines a phase, with the chopper retimed into the gap

.subckt phdrv_inv in out vdd vss wn=0.3u wp=0.6u l=0.13u
Xn out in vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
Xp out in vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends phdrv_inv

.subckt phdrv_nand a b out vdd vss wn=0.6u wp=0.6u
Xna out a mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
Xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
Xpa out a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
Xpb out b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends phdrv_nand

* Falling-edge delay of an active-high signal, given its complement. The rising edge of in_b
* goes through the rppd and MIM line, so late stays high for the delay after in falls.
* 73 kohm and 0.3 pF give about 14 ns at typical.
.subckt phdrv_delay in_b late late_b vdd vss
Xr in_b slow vss rppd w=0.5u l=140u b=0
Xc slow vss cap_cmim w=14u l=14u
* long to limit crowbar current on the slow ramp
Xsq1 slow late vdd vss phdrv_inv wn=0.3u wp=0.6u l=0.5u
Xsq2 late late_b vdd vss phdrv_inv
.ends phdrv_delay

* True and complement line of one switch group. The complement's final is driven through an
* always-on gate that stands in for the true line's extra inverter, so that the two lines cross
* mid-supply together. A node switch's dummy then forms its channel as the switch's channel
* empties, at every level.
.subckt phdrv_line on line line_b vdd vss wn=0.4u wp=0.8u
Xpre on on_b vdd vss phdrv_inv
Xpass_n on vdd on_d vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xpass_p on vss on_d vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u
Xtrue on_b line vdd vss phdrv_inv wn={wn} wp={wp}
* twice as wide for the PMOS gates
Xcomp on_d line_b vdd vss phdrv_inv wn={2*wn} wp={2*wp}
.ends phdrv_line

* One phase. All three lines close together as the phase starts. At its end the VCM line
* opens first, the node line one delay later and the signal line one more delay later.
* A low hold_b holds all three on, a low hold_vcm_b holds the VCM line alone.
.subckt phdrv_phase ph run hold_b hold_vcm_b p p_b pn pn_b pe pe_b done_b vdd vss
Xgate ph run gated_b vdd vss phdrv_nand
Xsource gated_b hold_b source vdd vss phdrv_nand
Xsource_b source source_b vdd vss phdrv_inv

* VCM line
Xvcm source_b hold_vcm_b vcm vdd vss phdrv_nand
* 0.2 ns edges into up to 11 unit gates at typical. The node lines need them this fast, since
* the half-size dummies cancel the switch charge best when the channel splits evenly.
Xvcm_line vcm pe pe_b vdd vss phdrv_line

* node line
Xdelay1 source_b late1 late1_b vdd vss phdrv_delay
Xnode source_b late1_b node vdd vss phdrv_nand
Xnode_b node node_b vdd vss phdrv_inv
Xnode_line node pn pn_b vdd vss phdrv_line

* signal line
Xdelay2 node_b late2 late2_b vdd vss phdrv_delay
Xsignal node_b late2_b signal vdd vss phdrv_nand
Xsignal_b signal done_b vdd vss phdrv_inv
Xsignal_line signal p p_b vdd vss phdrv_line
.ends phdrv_phase

.subckt phdrv ph1 ph2 chop run clear p1 p1_b p1n p1n_b p1e p1e_b p2 p2_b p2n p2n_b p2e p2e_b pb ch ch_b vdd vss
* Run is delayed by about 10 ns. It changes at the falling edge of ph2, and the delay keeps
* that change clear of the ph2 edge, so the gate cannot pass a runt pulse.
Xrr run run_slow vss rppd w=0.5u l=140u b=0
Xrc run_slow vss cap_cmim w=10u l=10u
Xrun1 run_slow run_b vdd vss phdrv_inv wn=0.3u wp=0.6u l=0.5u
Xrun2 run_b run_late vdd vss phdrv_inv

* Parked, the PH2 lines and the PH1 VCM line stay on, which puts every plate and both input
* nodes at VCM without touching VIN, so the filter starts from rest. The PH2 lines leave park
* in their normal order.
Xclear clear clear_b vdd vss phdrv_inv
Xph1 ph1 run_late vdd clear_b p1 p1_b p1n p1n_b p1e p1e_b done1_b vdd vss phdrv_phase
Xph2 ph2 run_late clear_b vdd p2 p2_b p2n p2n_b p2e p2e_b done2_b vdd vss phdrv_phase

* Bottom line: set as PH1 starts or while parked, and cleared once the PH2 VCM line is on, which
* then holds it through PH2 until it opens. Clearing it from PH2 itself would let it drop for a
* few gate delays at every PH2 start.
Xph1_gate ph1 run_late gated1_b vdd vss phdrv_nand
Xset gated1_b clear_b set vdd vss phdrv_nand
Xset_b set set_b vdd vss phdrv_inv
Xlatch_q set_b kept_b kept vdd vss phdrv_nand
Xlatch_qb p2e_b kept kept_b vdd vss phdrv_nand
Xbottom kept_b p2e_b bottom vdd vss phdrv_nand
Xbottom_b bottom bottom_b vdd vss phdrv_inv
* two NMOS gates of 4 um
Xbottom_line bottom_b pb vdd vss phdrv_inv wn=0.4u wp=0.8u

* Chopper. A latch holds ch through PH2 and opens one delay after the PH2 signal line has
* opened, so the new polarity reaches the amplifiers inside the gap. It is transparent whenever
* the PH2 lines are off, so the chopper also runs in test mode.
Xdone done2_b late3 late3_b vdd vss phdrv_delay
Xhold done2_b late3_b hold vdd vss phdrv_nand
Xopen hold open vdd vss phdrv_inv
Xchop_b chop chop_b vdd vss phdrv_inv
Xd_set chop open d_set_b vdd vss phdrv_nand
Xd_reset chop_b open d_reset_b vdd vss phdrv_nand
Xq d_set_b q_b q vdd vss phdrv_nand
Xq_b d_reset_b q q_b vdd vss phdrv_nand
Xch1 q ch_pre vdd vss phdrv_inv
Xch2 ch_pre ch vdd vss phdrv_inv wn=0.4u wp=0.8u
Xch3 q_b ch_b_pre vdd vss phdrv_inv
Xch4 ch_b_pre ch_b vdd vss phdrv_inv wn=0.4u wp=0.8u
.ends phdrv
