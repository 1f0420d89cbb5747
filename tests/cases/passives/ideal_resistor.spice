* an ideal 10 kohm resistor with the ports of an rppd array
.subckt ideal_resistor R1A R1B VSS
R1 R1A R1B 10k
.ends ideal_resistor
