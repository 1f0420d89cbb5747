* deliberate test bug: PLUS1-MINUS2 carries 1.5 fF in one capacitor, written
* first, and MINUS1-PLUS2 1.7 fF in two smaller ones
.subckt larger_first PLUS1 MINUS1 PLUS2 MINUS2
X0 PLUS1 MINUS1 cap_cmim l=10u w=10u
X1 PLUS2 MINUS2 cap_cmim l=10u w=10u
Cw0 PLUS1__label0xt0 MINUS2__label3xt0 1.5e-15
Cw1 MINUS1__label1xt0 PLUS2__label2xt0 0.9e-15
Cw2 MINUS1__label1xt1 PLUS2__label2xt1 0.8e-15
.ends larger_first
