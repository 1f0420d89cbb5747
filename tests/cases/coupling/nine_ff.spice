* deliberate test bug: 9 fF between groups 1 and 2, over five node pairs and
* three net pairs (PLUS1-PLUS2 4, MINUS1-PLUS2 2, MINUS1-MINUS2 3), with
* capacitors inside a group and to the substrate that are no coupling
.subckt nine_ff PLUS1 MINUS1 PLUS2 MINUS2
X0 PLUS1__label0xt0 MINUS1__label1xt0 cap_cmim l=10u w=10u
X1 PLUS2__label2xt0 MINUS2__label3xt0 cap_cmim l=10u w=10u
Rw0 PLUS1 PLUS1__label0xt0 1.5
Rw1 MINUS1 MINUS1__label1xt0 1.5
Rw2 PLUS2 PLUS2__label2xt0 1.5
Rw3 MINUS2 MINUS2__label3xt0 1.5
Cw0 PLUS1__label0xt0 PLUS2__label2xt0 2.5e-15
Cw1 PLUS1 PLUS2__label2xt0 1.5f
Cw2 PLUS2__label2xn0 MINUS1__label1xt0 2fF
Cw3 MINUS1__label1xt0 MINUS2__label3xt0 1.25e-15
Cw4 MINUS1 MINUS2 1.75f $ **FLOATING
Cw5 PLUS1__label0xt0 MINUS1__label1xt0 7.5e-15
Cw6 PLUS2 MINUS2__label3xt0 6f
Cw7 PLUS1__label0xt0 untied_substrate 3.1e-15
Cw8 MINUS2__label3xt0
+ untied_substrate 2.2e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends nine_ff
