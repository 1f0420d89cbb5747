* deliberate test bug: group 1 at 9.99 % over its formula figure of 150 fF
.subckt cmim_over9_99 PLUS1 MINUS1
C1 PLUS1 MINUS1 164.985f
.ends cmim_over9_99
