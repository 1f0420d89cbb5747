* deliberate test bug: the .subckt line is missing
X0 PLUS1 MINUS1 cap_cmim l=10u w=10u
X1 PLUS2 MINUS2 cap_cmim l=10u w=10u
Cw0 PLUS1 PLUS2 1.5e-15
.ends no_subckt
