* RF DC-block caps, two of 1.5 pF, each of four 15.76 um units in common centroid

.subckt cmim_array_dc PLUS1 MINUS1 PLUS2 MINUS2
xc1a PLUS1 MINUS1 cap_cmim w=15.76u l=15.76u
xc1b PLUS1 MINUS1 cap_cmim w=15.76u l=15.76u
xc1c PLUS1 MINUS1 cap_cmim w=15.76u l=15.76u
xc1d PLUS1 MINUS1 cap_cmim w=15.76u l=15.76u
xc2a PLUS2 MINUS2 cap_cmim w=15.76u l=15.76u
xc2b PLUS2 MINUS2 cap_cmim w=15.76u l=15.76u
xc2c PLUS2 MINUS2 cap_cmim w=15.76u l=15.76u
xc2d PLUS2 MINUS2 cap_cmim w=15.76u l=15.76u
.ends
