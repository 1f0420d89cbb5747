* deliberate test bug: the second stage has no pmos
.subckt inverter_chain_lo IN OUT VDD VSS
xn1 n1 IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xp1 n1 IN VDD VDD sg13_lv_pmos w=3u l=0.13u
xn2 OUT n1 VSS VSS sg13_lv_nmos w=4.5u l=0.13u
.ends
