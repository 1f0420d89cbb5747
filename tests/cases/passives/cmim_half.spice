* deliberate test bug: group 1 at half its formula figure of 150 fF
.subckt cmim_half PLUS1 MINUS1
C1 PLUS1 MINUS1 75f
.ends cmim_half
