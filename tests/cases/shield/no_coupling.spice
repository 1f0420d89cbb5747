* lo_shield, extracted by Magic
.subckt lo_shield LO VSS
Cw1 LO untied_substrate 3.48e-17
.ends lo_shield
