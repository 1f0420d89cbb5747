* deliberate test bug: MINUS2 is a port that no element reaches
.subckt bare_port PLUS1 MINUS1 PLUS2 MINUS2
X0 PLUS1 MINUS1 cap_cmim l=10u w=10u
Cw0 PLUS1 PLUS2 1.5e-15
.ends bare_port
