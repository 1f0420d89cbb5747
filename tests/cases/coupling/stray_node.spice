* deliberate test bug: a capacitor reaches a node of no port
.subckt stray_node PLUS1 MINUS1 PLUS2 MINUS2
X0 PLUS1 MINUS1 cap_cmim l=10u w=10u
X1 PLUS2 MINUS2 cap_cmim l=10u w=10u
Cw0 PLUS1__label0xt0 a_120_n340# 1.5e-15
.ends stray_node
