* deliberate test bug: resistor 1 at 11 % over its formula figure of 5340 ohm
.subckt rppd_over11 R1A R1B VSS
R1 R1A R1B 5927.4
.ends rppd_over11
