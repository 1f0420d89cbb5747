* cap_cmim array: two capacitors of two 5 um units each, in common centroid

.subckt cmim_array PLUS1 MINUS1 PLUS2 MINUS2 w=5u l=5u
xc1a PLUS1 MINUS1 cap_cmim w={w} l={l}
xc1b PLUS1 MINUS1 cap_cmim w={w} l={l}
xc2a PLUS2 MINUS2 cap_cmim w={w} l={l}
xc2b PLUS2 MINUS2 cap_cmim w={w} l={l}
.ends
