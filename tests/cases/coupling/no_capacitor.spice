* deliberate test bug: units and wiring resistance, but no wiring capacitor
.subckt no_capacitor PLUS1 MINUS1 PLUS2 MINUS2
X0 PLUS1__label0xt0 MINUS1__label1xt0 cap_cmim l=10u w=10u
X1 PLUS2__label2xt0 MINUS2__label3xt0 cap_cmim l=10u w=10u
Rw0 PLUS1 PLUS1__label0xt0 1.5
Rw1 MINUS1 MINUS1__label1xt0 1.5
Rw2 PLUS2 PLUS2__label2xt0 1.5
Rw3 MINUS2 MINUS2__label3xt0 1.5
.ends no_capacitor
