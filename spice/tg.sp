* CMOS transmission gate, one unit unless sized
.subckt tg a b on on_b vdd vss wn=1u wp=2.5u
* long for Vth 0.25 V, no mid-supply gap at 1.08 V ss -40 C
Xn a on b vss sg13_lv_nmos w={wn} l=0.4u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
* wider for the weaker hole mobility, 14.6 kohm worst at ss for one unit
Xp a on_b b vdd sg13_lv_pmos w={wp} l=0.4u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends tg
