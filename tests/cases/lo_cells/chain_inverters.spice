.subckt inverter_small A Y VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w=3u l=0.13u
.ends

.subckt inverter_large A Y VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=1.5u l=0.13u m=3
xp Y A VDD VDD sg13_lv_pmos w=9u l=0.13u
.ends
