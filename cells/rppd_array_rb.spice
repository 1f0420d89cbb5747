* gate bias resistors of the four quads, 23.12 kohm each

.include rppd_array.spice

.subckt rppd_array_rb R1A R1B R2A R2B R3A R3B R4A R4B VSS
x1 R1A R1B R2A R2B R3A R3B R4A R4B VSS rppd_array w=0.5u l=45.25u
.ends
