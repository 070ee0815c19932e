UGA and VCM buffer loop gain, Middlebrook injection at each output
.include ../spice/cda1.sp
.include ../spice/wires.sp
.param vdd=1.2
.param middle={vdd/2}

vdd vdd 0 {vdd}
vss vss 0 0
xbias ib_uga1 ib_uga2 ib_vcm vcm_raw vdd vss bias
xbias_spare ib_uga3 ib_uga4 ib_spare vcm_spare vdd vss bias

* chop high from two inverters
vchop chop_set 0 {vdd}
Xinv1n chop_b chop_set vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xinv1p chop_b chop_set vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xinv2n chop chop_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xinv2p chop chop_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* VCM from its own buffer, o1 seen by UGA2 and the input bias from a source
xvcm vcm_spare vcm ib_spare vdd vss vcmbuf
Xvcm_load vcm vss cap_cmim w=36.5u l=36.5u
vmid mid 0 {middle}

* UGA1 in PH1
* x1 holds C1 and Cs1, o1 drives C4 with Cs2, C5 and the VOUT pin
xa inp_a inn_a amp_a chop chop_b ib_uga1 vdd vss uga
ra_bias mid inp_a 10meg
Xa_c1 inp_a vss cap_cmim w=11.5u l=11.5u
Xa_cs1 inp_a vss cap_cmim w=65.8u l=65.8u
vay amp_a out_a 0
vainj out_a net_a dc 0 ac 1
iainj 0 net_a dc 0 ac 0
vax net_a load_a 0
xa_fb1 load_a inn_a vdd vss vdd vss tg
xa_fb2 load_a inn_a vdd vss vdd vss tg
xa_fb3 load_a inn_a vdd vss vdd vss tg
xa_fb4 load_a inn_a vdd vss vdd vss tg
xa_s41 load_a c4_bottom_a vdd vss vdd vss tg
xa_s42 load_a c4_bottom_a vdd vss vdd vss tg
Xa_c4 c4_top_a c4_bottom_a cap_cmim w=54.2u l=54.2u
xa_s43 c4_top_a x2_a vdd vss vdd vss tg
xa_s44 c4_top_a x2_a vdd vss vdd vss tg
Xa_cs2 x2_a vss cap_cmim w=39.2u l=39.2u
ra_x2 mid x2_a 10meg
xa_s51 load_a c5_bottom_a vdd vss vdd vss tg
xa_s52 load_a c5_bottom_a vdd vss vdd vss tg
Xa_c5 c5_top_a c5_bottom_a cap_cmim w=64.8u l=64.8u
xa_s53 c5_top_a vcm vdd vss vdd vss tg
xa_s54 c5_top_a vcm vdd vss vdd vss tg
Xa_vout load_a vss cap_cmim w=36.5u l=36.5u

* UGA1 in PH2
* o1 drives Cs1 and the bottom of C3, whose top returns to x1 beside Co1
xb inp_b inn_b amp_b chop chop_b ib_uga2 vdd vss uga
rb_bias mid inp_b 10meg
vby amp_b out_b 0
vbinj out_b net_b dc 0 ac 1
ibinj 0 net_b dc 0 ac 0
vbx net_b load_b 0
xb_fb1 load_b inn_b vdd vss vdd vss tg
xb_fb2 load_b inn_b vdd vss vdd vss tg
xb_fb3 load_b inn_b vdd vss vdd vss tg
xb_fb4 load_b inn_b vdd vss vdd vss tg
xb_s11 load_b cs1_top_b vdd vss vdd vss tg
xb_s12 load_b cs1_top_b vdd vss vdd vss tg
Xb_cs1 cs1_top_b vss cap_cmim w=65.8u l=65.8u
xb_s31 load_b c3_bottom_b vdd vss vdd vss tg wn=2u wp=5u
xb_s32 load_b c3_bottom_b vdd vss vdd vss tg wn=2u wp=5u
xb_s33 load_b c3_bottom_b vdd vss vdd vss tg wn=2u wp=5u
xb_s34 load_b c3_bottom_b vdd vss vdd vss tg wn=2u wp=5u
Xb_c3 c3_top_b c3_bottom_b cap_cmim w=112u l=112u
xb_s35 c3_top_b inp_b vdd vss vdd vss tg
xb_s36 c3_top_b inp_b vdd vss vdd vss tg
xb_s37 c3_top_b inp_b vdd vss vdd vss tg
xb_s38 c3_top_b inp_b vdd vss vdd vss tg
xb_so1 co1_top_b inp_b vdd vss vdd vss tg
xb_so2 co1_top_b inp_b vdd vss vdd vss tg
Xb_co1 co1_top_b vss cap_cmim w=65.8u l=65.8u

* UGA2 in PH1
* o2 charges the top of C3 through the C3 switch, x2 holds C4 and Cs2
xc inp_c inn_c amp_c chop chop_b ib_uga3 vdd vss uga
rc_bias mid inp_c 10meg
xc_s41 inp_c c4_top_c vdd vss vdd vss tg
xc_s42 inp_c c4_top_c vdd vss vdd vss tg
Xc_c4 c4_top_c mid cap_cmim w=54.2u l=54.2u
xc_s21 inp_c cs2_top_c vdd vss vdd vss tg
xc_s22 inp_c cs2_top_c vdd vss vdd vss tg
Xc_cs2 cs2_top_c vss cap_cmim w=39.2u l=39.2u
vcy amp_c out_c 0
vcinj out_c net_c dc 0 ac 1
icinj 0 net_c dc 0 ac 0
vcx net_c load_c 0
xc_fb1 load_c inn_c vdd vss vdd vss tg
xc_fb2 load_c inn_c vdd vss vdd vss tg
xc_fb3 load_c inn_c vdd vss vdd vss tg
xc_fb4 load_c inn_c vdd vss vdd vss tg
xc_s31 load_c c3_top_c vdd vss vdd vss tg
xc_s32 load_c c3_top_c vdd vss vdd vss tg
xc_s33 load_c c3_top_c vdd vss vdd vss tg
xc_s34 load_c c3_top_c vdd vss vdd vss tg
Xc_c3 c3_top_c c3_bottom_c cap_cmim w=112u l=112u
xc_s35 c3_bottom_c vcm vdd vss vdd vss tg
xc_s36 c3_bottom_c vcm vdd vss vdd vss tg
xc_s37 c3_bottom_c vcm vdd vss vdd vss tg
xc_s38 c3_bottom_c vcm vdd vss vdd vss tg

* UGA2 in PH2
* o2 drives Cs2 and the bottoms of C5 and C6, whose tops return to x2 beside Co2
xd inp_d inn_d amp_d chop chop_b ib_uga4 vdd vss uga
rd_bias mid inp_d 10meg
vdy amp_d out_d 0
vdinj out_d net_d dc 0 ac 1
idinj 0 net_d dc 0 ac 0
vdx net_d load_d 0
xd_fb1 load_d inn_d vdd vss vdd vss tg
xd_fb2 load_d inn_d vdd vss vdd vss tg
xd_fb3 load_d inn_d vdd vss vdd vss tg
xd_fb4 load_d inn_d vdd vss vdd vss tg
xd_s21 load_d cs2_top_d vdd vss vdd vss tg
xd_s22 load_d cs2_top_d vdd vss vdd vss tg
Xd_cs2 cs2_top_d vss cap_cmim w=39.2u l=39.2u
xd_s51 load_d c5_bottom_d vdd vss vdd vss tg
xd_s52 load_d c5_bottom_d vdd vss vdd vss tg
Xd_c5 c5_top_d c5_bottom_d cap_cmim w=64.8u l=64.8u
xd_s53 c5_top_d inp_d vdd vss vdd vss tg
xd_s54 c5_top_d inp_d vdd vss vdd vss tg
xd_s61 load_d c6_bottom_d vdd vss vdd vss tg
Xd_c6 c6_top_d c6_bottom_d cap_cmim w=11.5u l=11.5u
xd_s62 c6_top_d inp_d vdd vss vdd vss tg
xd_so1 co2_top_d inp_d vdd vss vdd vss tg
xd_so2 co2_top_d inp_d vdd vss vdd vss tg
Xd_co2 co2_top_d vss cap_cmim w=65.8u l=65.8u

* VCM buffer in PH1
* about 38 pF switched onto VCM, every plate's far side at a low-impedance node
xe vcm_raw vcm_e amp_e ib_vcm vdd vss vcmamp
vey amp_e out_e 0
veinj out_e net_e dc 0 ac 1
ieinj 0 net_e dc 0 ac 0
vex net_e vcm_e 0
xe_s31 vcm_e c3_e vdd vss vdd vss tg
xe_s32 vcm_e c3_e vdd vss vdd vss tg
xe_s33 vcm_e c3_e vdd vss vdd vss tg
xe_s34 vcm_e c3_e vdd vss vdd vss tg
Xe_c3 mid c3_e cap_cmim w=112u l=112u
xe_s51 vcm_e c5_e vdd vss vdd vss tg
xe_s52 vcm_e c5_e vdd vss vdd vss tg
Xe_c5 c5_e mid cap_cmim w=64.8u l=64.8u
xe_so11 vcm_e co1_e vdd vss vdd vss tg
xe_so12 vcm_e co1_e vdd vss vdd vss tg
Xe_co1 co1_e vss cap_cmim w=65.8u l=65.8u
xe_so21 vcm_e co2_e vdd vss vdd vss tg
xe_so22 vcm_e co2_e vdd vss vdd vss tg
Xe_co2 co2_e vss cap_cmim w=65.8u l=65.8u

* UGA1 in test mode at three TESTIN levels
* The force gate and the tester's 10 pF and 1 Mohm sit inside the loop, which closes through the sense path.
xbias_test ib_f ib_g ib_h vcm_test vdd vss bias
vtestin_f testin_f 0 0.15
xf x1_f inn_f amp_f chop chop_b ib_f vdd vss uga
vfy amp_f out_f 0
vfinj out_f net_f dc 0 ac 1
ifinj 0 net_f dc 0 ac 0
vfx net_f o1_f 0
xtmux_f testin_f testout_f vcm x1_f inn_f o1_f inn2_f mid vdd vss test2_b_f vss vdd vss tmux
ctester_f testout_f 0 10p
rtester_f testout_f 0 1meg
vtestin_g testin_g 0 {middle}
xg x1_g inn_g amp_g chop chop_b ib_g vdd vss uga
vgy amp_g out_g 0
vginj out_g net_g dc 0 ac 1
iginj 0 net_g dc 0 ac 0
vgx net_g o1_g 0
xtmux_g testin_g testout_g vcm x1_g inn_g o1_g inn2_g mid vdd vss test2_b_g vss vdd vss tmux
ctester_g testout_g 0 10p
rtester_g testout_g 0 1meg
vtestin_h testin_h 0 {vdd-0.15}
xh x1_h inn_h amp_h chop chop_b ib_h vdd vss uga
vhy amp_h out_h 0
vhinj out_h net_h dc 0 ac 1
ihinj 0 net_h dc 0 ac 0
vhx net_h o1_h 0
xtmux_h testin_h testout_h vcm x1_h inn_h o1_h inn2_h mid vdd vss test2_b_h vss vdd vss tmux
ctester_h testout_h 0 10p
rtester_h testout_h 0 1meg

* UGA2 in its section with the filter's loads. Its loop opens between its output devices with
* their Miller capacitors and the rest of o2, as in the loops above. The phase lines hold one
* phase, and the islands x1 and x2 take their operating point through 1 Tohm.
.subckt section_loop amp o2 p1 p1_b p1n p1n_b p1e p1e_b p2 p2_b p2n p2n_b p2e p2e_b pb ch ch_b mid vdd vss
xbias ib_uga1 ib_uga2 ib_vcm vcm_raw vdd vss bias
xvcm vcm_raw vcm ib_vcm vdd vss vcmbuf
xcda1 vin x1 inn1 vout o2 vcm p1 p1_b p1n p1n_b p1e p1e_b p2 p2_b p2n p2n_b p2e p2e_b pb ch ch_b ib_uga1 vdd vss cda1
xcda2 vout x2 inn2 o2 vin vcm testin test2 test2_b p1 p1_b p1n p1n_b p1e p1e_b p2 p2_b p2n p2n_b p2e p2e_b pb ch ch_b ib_uga2 vdd vss amp cda2_open
xtmux testin testout vcm x1 inn1 vout inn2 o2 vss vss test2_b vss vdd vss tmux
rx1 mid x1 1t
rx2 mid x2 1t
rvin mid vin 1k
rtestin mid testin 1k
cvout vout vss 2p
ctestout testout vss 10p
rtestout testout vss 1meg
.ends section_loop

* UGA2 in its section, PH1 then PH2, each with the chopper low and high
xi amp_i load_i vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 vdd mid vdd vss section_loop
viy amp_i out_i 0
viinj out_i net_i dc 0 ac 1
iiinj 0 net_i dc 0 ac 0
vix net_i load_i 0
xj amp_j load_j vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vdd vdd 0 mid vdd vss section_loop
vjy amp_j out_j 0
vjinj out_j net_j dc 0 ac 1
ijinj 0 net_j dc 0 ac 0
vjx net_j load_j 0
xk amp_k load_k 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 vdd 0 vdd mid vdd vss section_loop
vky amp_k out_k 0
vkinj out_k net_k dc 0 ac 1
ikinj 0 net_k dc 0 ac 0
vkx net_k load_k 0
xl amp_l load_l 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 vdd vdd 0 mid vdd vss section_loop
vly amp_l out_l 0
vlinj out_l net_l dc 0 ac 1
ilinj 0 net_l dc 0 ac 0
vlx net_l load_l 0

.control
set num_threads=1
ac dec 20 10 10meg
let tv_a = -v(out_a)/v(net_a)
let tv_b = -v(out_b)/v(net_b)
let tv_c = -v(out_c)/v(net_c)
let tv_d = -v(out_d)/v(net_d)
let tv_e = -v(out_e)/v(net_e)
let tv_f = -v(out_f)/v(net_f)
let tv_g = -v(out_g)/v(net_g)
let tv_h = -v(out_h)/v(net_h)
let tv_i = -v(out_i)/v(net_i)
let tv_j = -v(out_j)/v(net_j)
let tv_k = -v(out_k)/v(net_k)
let tv_l = -v(out_l)/v(net_l)

* current injection
alter vainj ac=0
alter vbinj ac=0
alter vcinj ac=0
alter vdinj ac=0
alter veinj ac=0
alter vfinj ac=0
alter vginj ac=0
alter vhinj ac=0
alter viinj ac=0
alter vjinj ac=0
alter vkinj ac=0
alter vlinj ac=0
alter iainj ac=1
alter ibinj ac=1
alter icinj ac=1
alter idinj ac=1
alter ieinj ac=1
alter ifinj ac=1
alter iginj ac=1
alter ihinj ac=1
alter iiinj ac=1
alter ijinj ac=1
alter ikinj ac=1
alter ilinj ac=1
ac dec 20 10 10meg

* Middlebrook's combination, one loop at a time
foreach loop a b c d e f g h i j k l
  let tv = ac1.tv_{$loop}
  let ti = -i(v{$loop}y)/i(v{$loop}x)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let t_db = db(t)
  let t_phase = 180 + cph(t)*180/pi
  meas ac crossing when t_db=0 fall=1
  meas ac margin find t_phase at=crossing
  let unity = crossing/1e6
  echo phase_margin_deg = $&margin
  echo unity_gain_mhz = $&unity
end
.endc
.end
