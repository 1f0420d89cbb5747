* deliberate test bug: groups 1 and 2 coupled by exactly 2.000 fF in five
* capacitors (1.068 and 0.265 fF PLUS1-PLUS2, 0.221 fF MINUS1-PLUS2, 0.105 and
* 0.341 fF MINUS1-MINUS2), whose sum in floating point lies just over 2 fF;
* each group at its formula figure of 118.28 fF
.subckt cmim_array_cc PLUS1 MINUS1 PLUS2 MINUS2 PLUS3 MINUS3 PLUS4 MINUS4
C1 PLUS1 MINUS1 118.28f
C2 PLUS2 MINUS2 118.28f
C3 PLUS3 MINUS3 118.28f
C4 PLUS4 MINUS4 118.28f
Rw0 PLUS1 PLUS1__label0xt0 1.5
Rw1 PLUS2 PLUS2__label2xt0 1.5
Rw2 MINUS1 MINUS1__label1xt0 1.5
Rw3 MINUS2 MINUS2__label3xt0 1.5
Cw0 PLUS1__label0xt0 PLUS2__label2xt0 1.068e-15
Cw1 PLUS1 PLUS2 0.265e-15
Cw2 MINUS1__label1xt0 PLUS2 0.221e-15
Cw3 MINUS1__label1xt0 MINUS2__label3xt0 0.105e-15
Cw4 MINUS1 MINUS2__label3xt0 0.341e-15
Cw5 PLUS3 MINUS4 0.5e-15
Cw6 PLUS1 untied_substrate 3e-15
Rsubstrate untied_substrate 0 1m
.ends cmim_array_cc
