* deliberate test bug: group 1 at 25.01 % over its formula figure of 150 fF
.subckt cmim_over25_01 PLUS1 MINUS1
C1 PLUS1 MINUS1 187.515f
.ends cmim_over25_01
