* deliberate test bug: a pulse gate with its inputs in the wrong order
.subckt pulse_gate END START OUT VDD VSS
xn OUT START VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
