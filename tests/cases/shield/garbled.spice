* lo_shield, extracted by Magic
.subckt lo_shield LO VSS
Cw0 LO VSS twelve
.ends lo_shield
