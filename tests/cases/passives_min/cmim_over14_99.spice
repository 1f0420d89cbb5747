* deliberate test bug: group 1 at 14.99 % over its formula figure of 150 fF
.subckt cmim_over14_99 PLUS1 MINUS1
C1 PLUS1 MINUS1 172.485f
.ends cmim_over14_99
