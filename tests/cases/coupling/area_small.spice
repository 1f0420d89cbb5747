* deliberate test bug: group 1 at its formula figure of 150 fF
.subckt area_small PLUS1 MINUS1
C1 PLUS1 MINUS1 150f
.ends area_small
