* deliberate test bug: a capacitor value that is no number
.subckt garbled_value PLUS1 MINUS1 PLUS2 MINUS2
X0 PLUS1 MINUS1 cap_cmim l=10u w=10u
X1 PLUS2 MINUS2 cap_cmim l=10u w=10u
Cw0 PLUS1 PLUS2 1.5e-15
Cw1 MINUS1 MINUS2 2.37.484e-15
.ends garbled_value
