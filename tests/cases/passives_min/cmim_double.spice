* deliberate test bug: group 1 at twice its formula figure of 150 fF
.subckt cmim_double PLUS1 MINUS1
C1 PLUS1 MINUS1 300f
.ends cmim_double
