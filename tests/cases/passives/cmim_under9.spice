* deliberate test bug: group 1 at 9 % under its formula figure of 150 fF
.subckt cmim_under9 PLUS1 MINUS1
C1 PLUS1 MINUS1 136.5f
.ends cmim_under9
