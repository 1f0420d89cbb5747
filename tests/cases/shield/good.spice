* lo_shield, extracted by Magic
.subckt lo_shield LO VSS
Cw0 LO VSS 1.2e-14
Cw1 VSS LO 0.3f
Cw2 LO untied_substrate 3.48e-17
Rsubstrate untied_substrate 0 1m
.ends lo_shield
