* shortest and narrowest rppd bar the generator draws, between two dummy bars

.subckt rppd_array_min R1A R1B VSS
xr1 R1A R1B VSS rppd w=0.5u l=0.5u
xdl VSS VSS VSS rppd w=0.5u l=0.5u
xdr VSS VSS VSS rppd w=0.5u l=0.5u
.ends
