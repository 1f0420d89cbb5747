* LO coupling caps, four of 242 fF, each of four 6.3 um units in common centroid

.subckt cmim_array_cc PLUS1 MINUS1 PLUS2 MINUS2 PLUS3 MINUS3 PLUS4 MINUS4
xc1a PLUS1 MINUS1 cap_cmim w=6.3u l=6.3u
xc1b PLUS1 MINUS1 cap_cmim w=6.3u l=6.3u
xc1c PLUS1 MINUS1 cap_cmim w=6.3u l=6.3u
xc1d PLUS1 MINUS1 cap_cmim w=6.3u l=6.3u
xc2a PLUS2 MINUS2 cap_cmim w=6.3u l=6.3u
xc2b PLUS2 MINUS2 cap_cmim w=6.3u l=6.3u
xc2c PLUS2 MINUS2 cap_cmim w=6.3u l=6.3u
xc2d PLUS2 MINUS2 cap_cmim w=6.3u l=6.3u
xc3a PLUS3 MINUS3 cap_cmim w=6.3u l=6.3u
xc3b PLUS3 MINUS3 cap_cmim w=6.3u l=6.3u
xc3c PLUS3 MINUS3 cap_cmim w=6.3u l=6.3u
xc3d PLUS3 MINUS3 cap_cmim w=6.3u l=6.3u
xc4a PLUS4 MINUS4 cap_cmim w=6.3u l=6.3u
xc4b PLUS4 MINUS4 cap_cmim w=6.3u l=6.3u
xc4c PLUS4 MINUS4 cap_cmim w=6.3u l=6.3u
xc4d PLUS4 MINUS4 cap_cmim w=6.3u l=6.3u
.ends
