* deliberate test bug: group 1 at 15.01 % over its formula figure of 150 fF
.subckt cmim_over15_01 PLUS1 MINUS1
C1 PLUS1 MINUS1 172.515f
.ends cmim_over15_01
