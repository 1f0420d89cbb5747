* deliberate test bug: the second stage's nmos has its source on VDD
.subckt inverter_chain_lo IN OUT VDD VSS
xn1 n1 IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xp1 n1 IN VDD VDD sg13_lv_pmos w=3u l=0.13u
xn2 OUT n1 VDD VSS sg13_lv_nmos w=4.5u l=0.13u
xp2 OUT n1 VDD VDD sg13_lv_pmos w=9u l=0.13u
.ends
