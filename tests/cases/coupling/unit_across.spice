* deliberate test bug: a unit wired from PLUS1 to MINUS2
.subckt unit_across PLUS1 MINUS1 PLUS2 MINUS2
X0 PLUS1 MINUS1 cap_cmim l=10u w=10u
X1 PLUS1__label0xt1 MINUS2 cap_cmim l=10u w=10u
Cw0 PLUS2 MINUS1 1.5e-15
.ends unit_across
