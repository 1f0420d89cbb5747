* deliberate test bug: group 1 at 11 % under its formula figure of 150 fF
.subckt cmim_under11 PLUS1 MINUS1
C1 PLUS1 MINUS1 133.5f
.ends cmim_under11
