* VB feed resistor from VDD to the replica diode, between two dummy bars

.subckt rppd_array_vb R1A R1B VSS
xr1 R1A R1B VSS rppd w=0.5u l=12.5u
xdl VSS VSS VSS rppd w=0.5u l=12.5u
xdr VSS VSS VSS rppd w=0.5u l=12.5u
.ends
