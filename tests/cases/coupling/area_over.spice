* deliberate test bug: group 1 at its formula figure of 300 fF
.subckt area_over PLUS1 MINUS1
C1 PLUS1 MINUS1 300f
.ends area_over
