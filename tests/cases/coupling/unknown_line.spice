* deliberate test bug: an inductor line, which no extraction of a cap array writes
.subckt unknown_line PLUS1 MINUS1 PLUS2 MINUS2
X0 PLUS1 MINUS1 cap_cmim l=10u w=10u
X1 PLUS2 MINUS2 cap_cmim l=10u w=10u
Cw0 PLUS1 PLUS2 1.5e-15
Lw0 MINUS1 MINUS2 1n
.ends unknown_line
