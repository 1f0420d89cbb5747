* deliberate test bug: the subckt lacks port R1B
.subckt rppd_no_r1b R1A VSS
R1 R1A VSS 5340
.ends rppd_no_r1b
