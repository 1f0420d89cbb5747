* deliberate test bug: resistor 1 is an unknown subckt, so ngspice stops with an error
.subckt rppd_broken R1A R1B VSS
X1 R1A R1B VSS nosuchmodel
.ends rppd_broken
