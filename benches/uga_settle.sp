UGA2 settling into C3 in PH1
.param vdd=1.2
.param low={vdd/2-0.25}
.param high={vdd/2+0.25}

vdd vdd 0 {vdd}
vss vss 0 0
xbias ib_uga1 ib_uga2 ib_vcm vcm_raw vdd vss bias

* chop high from two inverters
vchop chop_set 0 {vdd}
Xinv1n chop_b chop_set vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xinv1p chop_b chop_set vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xinv2n chop chop_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xinv2p chop chop_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* 0.5 V steps with 3 ns edges from 1 kohm, one in each 5 us window
vstep in 0 pwl(0 {low} 0.5u {low} 0.503u {high} 5.5u {high} 5.503u {low} 10.5u {low})
rsource in inp 1k
vcm vcm 0 {vdd/2}

xdut inp inn out chop chop_b ib_uga2 vdd vss uga

* feedback gate
xfb1 out inn vdd vss vdd vss tg
xfb2 out inn vdd vss vdd vss tg
xfb3 out inn vdd vss vdd vss tg
xfb4 out inn vdd vss vdd vss tg

* C3 top through its switch, bottom at VCM
xs1 out load vdd vss vdd vss tg
xs2 out load vdd vss vdd vss tg
xs3 out load vdd vss vdd vss tg
xs4 out load vdd vss vdd vss tg
Xc3 load c3_bottom cap_cmim w=112u l=112u
xs5 c3_bottom vcm vdd vss vdd vss tg
xs6 c3_bottom vcm vdd vss vdd vss tg
xs7 c3_bottom vcm vdd vss vdd vss tg
xs8 c3_bottom vcm vdd vss vdd vss tg

.control
set num_threads=1
save v(in) v(load)
tran 2n 10.5u 0 5n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(in) v(load)
.endc
.end
