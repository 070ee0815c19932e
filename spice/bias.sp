* Constant-gm bias reference and VCM divider
.subckt bias ib_uga1 ib_uga2 ib_vcm vcm_raw vdd vss

* PMOS mirror
* long for output resistance, 1 uA a branch
Xmp1 nmain pgate vdd vdd sg13_lv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmp2 pgate pgate vdd vdd sg13_lv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* NMOS units, 1 to 4
* Each unit is a self-cascode, a 2/4 device under a 12/2 device with a common gate. We use it
* in place of a cascode bias branch, since it holds the outputs within 1% from 0.3 to 0.9 V.
Xmn1b tap1 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmn1t nmain nmain tap1 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmn2ab tap2 nmain source vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmn2at pgate nmain tap2 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmn2bb tap2 nmain source vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmn2bt pgate nmain tap2 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmn2cb tap2 nmain source vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmn2ct pgate nmain tap2 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmn2db tap2 nmain source vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmn2dt pgate nmain tap2 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u

* 274 squares for 5 uA outputs at typical
Xr source vss vss rppd w=0.5u l=137u b=0

* start-up
* kick stays high until the core draws current, then 0.15 uA flows in the long load
Xmkl kick vss vdd vdd sg13_lv_pmos w=0.15u l=40u as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xmkd kick nmain vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmks pgate kick nmain vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* outputs, five units each
Xmo1ab tap_o1 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmo1at ib_uga1 nmain tap_o1 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmo1bb tap_o1 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmo1bt ib_uga1 nmain tap_o1 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmo1cb tap_o1 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmo1ct ib_uga1 nmain tap_o1 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmo1db tap_o1 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmo1dt ib_uga1 nmain tap_o1 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmo1eb tap_o1 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmo1et ib_uga1 nmain tap_o1 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmo2ab tap_o2 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmo2at ib_uga2 nmain tap_o2 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmo2bb tap_o2 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmo2bt ib_uga2 nmain tap_o2 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmo2cb tap_o2 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmo2ct ib_uga2 nmain tap_o2 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmo2db tap_o2 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmo2dt ib_uga2 nmain tap_o2 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmo2eb tap_o2 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmo2et ib_uga2 nmain tap_o2 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmo3ab tap_o3 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmo3at ib_vcm nmain tap_o3 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmo3bb tap_o3 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmo3bt ib_vcm nmain tap_o3 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmo3cb tap_o3 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmo3ct ib_vcm nmain tap_o3 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmo3db tap_o3 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmo3dt ib_vcm nmain tap_o3 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u
Xmo3eb tap_o3 nmain vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmo3et ib_vcm nmain tap_o3 vss sg13_lv_nmos w=12u l=2u as=3.6p ad=3.6p ps=24.6u pd=24.6u

* VCM divider, 150 kohm Thevenin
Xrt vdd vcm_raw vss rppd w=0.5u l=577u b=0
Xrb vcm_raw vss vss rppd w=0.5u l=577u b=0
.ends bias
