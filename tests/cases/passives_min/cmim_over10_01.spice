* deliberate test bug: group 1 at 10.01 % over its formula figure of 150 fF
.subckt cmim_over10_01 PLUS1 MINUS1
C1 PLUS1 MINUS1 165.015f
.ends cmim_over10_01
