* deliberate test bug: groups 1 and 2 coupled by 2.001 fF (1.2 fF PLUS1-PLUS2
* and 0.801 fF MINUS1-MINUS2), each group at its formula figure of 118.28 fF
.subckt cmim_array_cc PLUS1 MINUS1 PLUS2 MINUS2 PLUS3 MINUS3 PLUS4 MINUS4
C1 PLUS1 MINUS1 118.28f
C2 PLUS2 MINUS2 118.28f
C3 PLUS3 MINUS3 118.28f
C4 PLUS4 MINUS4 118.28f
Rw0 PLUS1 PLUS1__label0xt0 1.5
Rw1 PLUS2 PLUS2__label2xt0 1.5
Rw2 MINUS1 MINUS1__label1xt0 1.5
Rw3 MINUS2 MINUS2__label3xt0 1.5
Cw0 PLUS1__label0xt0 PLUS2__label2xt0 1.2e-15
Cw1 MINUS1__label1xt0 MINUS2__label3xt0 0.801e-15
Cw2 PLUS3 MINUS4 0.5e-15
Cw3 PLUS1 untied_substrate 3e-15
Rsubstrate untied_substrate 0 1m
.ends cmim_array_cc
