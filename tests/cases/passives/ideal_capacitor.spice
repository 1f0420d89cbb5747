* an ideal 100 fF capacitor with the ports of a cmim array
.subckt ideal_capacitor PLUS1 MINUS1
C1 PLUS1 MINUS1 100f
.ends ideal_capacitor
