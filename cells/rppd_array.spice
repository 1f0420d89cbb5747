* matched rppd array: four bars of one size between one dummy bar at each end

.subckt rppd_array R1A R1B R2A R2B R3A R3B R4A R4B VSS w=0.5u l=10u
xr1 R1A R1B VSS rppd w={w} l={l}
xr2 R2A R2B VSS rppd w={w} l={l}
xr3 R3A R3B VSS rppd w={w} l={l}
xr4 R4A R4B VSS rppd w={w} l={l}

* dummy bars, both ends on VSS
xdl VSS VSS VSS rppd w={w} l={l}
xdr VSS VSS VSS rppd w={w} l={l}
.ends
