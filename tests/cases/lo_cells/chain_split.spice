* deliberate test bug: the first stage's nmos and pmos drive two nets
.subckt inverter_chain_lo IN OUT VDD VSS
xn1 a IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xp1 b IN VDD VDD sg13_lv_pmos w=3u l=0.13u
xn2 OUT a VSS VSS sg13_lv_nmos w=4.5u l=0.13u
xp2 OUT b VDD VDD sg13_lv_pmos w=9u l=0.13u
.ends
