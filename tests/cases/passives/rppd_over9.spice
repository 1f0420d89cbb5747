* deliberate test bug: resistor 1 at 9 % over its formula figure of 5340 ohm
.subckt rppd_over9 R1A R1B VSS
R1 R1A R1B 5820.6
.ends rppd_over9
