* CMOS transmission gate, one unit
.subckt tg a b on on_b vdd vss
* long for Vth 0.25 V, no mid-supply gap at 1.08 V ss -40 C
Xn a on b vss sg13_lv_nmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* wider for the weaker hole mobility, 14.6 kohm worst at ss
Xp a on_b b vdd sg13_lv_pmos w=2.5u l=0.4u as=0.75p ad=0.75p ps=5.6u pd=5.6u
.ends tg
