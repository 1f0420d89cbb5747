* deliberate test bug: group 1 at 24.99 % over its formula figure of 150 fF
.subckt cmim_over24_99 PLUS1 MINUS1
C1 PLUS1 MINUS1 187.485f
.ends cmim_over24_99
