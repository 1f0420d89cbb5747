* deliberate test bug: resistor 1 at twice its formula figure of 5340 ohm
.subckt rppd_double R1A R1B VSS
R1 R1A R1B 10680
.ends rppd_double
