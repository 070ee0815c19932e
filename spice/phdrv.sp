* Phase drivers with advanced VCM phases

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

.subckt phdrv_nand3 a b c out vdd vss wn=0.9u wp=0.6u
Xna out a mid1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
Xnb mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
Xnc mid2 c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
Xpa out a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
Xpb out b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
Xpc out c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends phdrv_nand3

* One phase. The VCM line follows the gated phase at once, and the signal line keeps its
* falling edge back by an rppd and MIM delay, so the VCM switches open first. A low
* hold_vcm_b or hold_signal_b holds that line on whatever the phase does.
.subckt phdrv_phase ph run hold_vcm_b hold_signal_b p p_b pe pe_b vdd vss
Xgate ph run gated_b vdd vss phdrv_nand

* falling-edge delay, 73 kohm and 0.3 pF for 14 ns at typical
Xr gated_b slow vss rppd w=0.5u l=140u b=0
Xc slow vss cap_cmim w=14u l=14u
* long to limit crowbar current on the slow ramp
Xsq1 slow late vdd vss phdrv_inv wn=0.3u wp=0.6u l=0.5u
Xsq2 late late_b vdd vss phdrv_inv

* signal phase
Xor gated_b late_b hold_signal_b sig vdd vss phdrv_nand3
Xsig1 sig sig_b vdd vss phdrv_inv
* 1.1 ns edges into 40 NMOS gates at typical
Xsig2 sig_b p vdd vss phdrv_inv wn=0.4u wp=0.8u
* twice as wide for 40 PMOS gates
Xsig3 sig p_b vdd vss phdrv_inv wn=0.8u wp=1.6u

* VCM phase
Xvcm1 gated_b hold_vcm_b vcm vdd vss phdrv_nand
Xvcm2 vcm vcm_b vdd vss phdrv_inv
* same finals as the signal phase
Xvcm3 vcm_b pe vdd vss phdrv_inv wn=0.4u wp=0.8u
Xvcm4 vcm pe_b vdd vss phdrv_inv wn=0.8u wp=1.6u
.ends phdrv_phase

.subckt phdrv ph1 ph2 chop run clear p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b ch ch_b vdd vss
* Run is delayed by about 10 ns. It changes at the falling edge of ph2, and the delay keeps
* that change clear of the ph2 edge, so the gate cannot pass a runt pulse.
Xrr run run_slow vss rppd w=0.5u l=140u b=0
Xrc run_slow vss cap_cmim w=10u l=10u
Xrun1 run_slow run_b vdd vss phdrv_inv wn=0.3u wp=0.6u l=0.5u
Xrun2 run_b run_late vdd vss phdrv_inv

* Parked, both VCM lines and the PH2 signal line stay on, which puts every plate and both
* input nodes at VCM without touching VIN, so the filter starts from rest.
Xclear clear clear_b vdd vss phdrv_inv
Xph1 ph1 run_late clear_b vdd p1 p1_b p1e p1e_b vdd vss phdrv_phase
Xph2 ph2 run_late clear_b clear_b p2 p2_b p2e p2e_b vdd vss phdrv_phase

* chopper, not gated by run
Xch1 chop chop_b vdd vss phdrv_inv
Xch2 chop_b ch vdd vss phdrv_inv wn=0.4u wp=0.8u
Xch3 chop ch_b vdd vss phdrv_inv wn=0.4u wp=0.8u
.ends phdrv
