* deliberate test bug: group 2 has no MINUS2 port
.subckt no_minus2 PLUS1 MINUS1 PLUS2
X0 PLUS1 MINUS1 cap_cmim l=10u w=10u
Cw0 PLUS1 PLUS2 1.5e-15
.ends no_minus2
