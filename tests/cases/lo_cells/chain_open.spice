* deliberate test bug: a subcircuit without its .ends
.subckt inverter_chain_lo IN OUT VDD VSS
xn1 OUT IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
