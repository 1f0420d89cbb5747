* LO coupling caps, four of 121 fF, each of four 4.44 um units in common centroid

.subckt cmim_array_cc PLUS1 MINUS1 PLUS2 MINUS2 PLUS3 MINUS3 PLUS4 MINUS4
xc1a PLUS1 MINUS1 cap_cmim w=4.44u l=4.44u
xc1b PLUS1 MINUS1 cap_cmim w=4.44u l=4.44u
xc1c PLUS1 MINUS1 cap_cmim w=4.44u l=4.44u
xc1d PLUS1 MINUS1 cap_cmim w=4.44u l=4.44u
xc2a PLUS2 MINUS2 cap_cmim w=4.44u l=4.44u
xc2b PLUS2 MINUS2 cap_cmim w=4.44u l=4.44u
xc2c PLUS2 MINUS2 cap_cmim w=4.44u l=4.44u
xc2d PLUS2 MINUS2 cap_cmim w=4.44u l=4.44u
xc3a PLUS3 MINUS3 cap_cmim w=4.44u l=4.44u
xc3b PLUS3 MINUS3 cap_cmim w=4.44u l=4.44u
xc3c PLUS3 MINUS3 cap_cmim w=4.44u l=4.44u
xc3d PLUS3 MINUS3 cap_cmim w=4.44u l=4.44u
xc4a PLUS4 MINUS4 cap_cmim w=4.44u l=4.44u
xc4b PLUS4 MINUS4 cap_cmim w=4.44u l=4.44u
xc4c PLUS4 MINUS4 cap_cmim w=4.44u l=4.44u
xc4d PLUS4 MINUS4 cap_cmim w=4.44u l=4.44u
.ends
