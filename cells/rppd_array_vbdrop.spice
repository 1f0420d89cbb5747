* VB drop resistor from the replica diode to vb, between two dummy bars

.subckt rppd_array_vbdrop R1A R1B VSS
xr1 R1A R1B VSS rppd w=0.5u l=60u
xdl VSS VSS VSS rppd w=0.5u l=60u
xdr VSS VSS VSS rppd w=0.5u l=60u
.ends
