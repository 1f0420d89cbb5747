* an ideal 1 pF capacitor behind 10 ohm, with the ports of a cmim array
.subckt ideal_series PLUS1 MINUS1
R1 PLUS1 inner 10
C1 inner MINUS1 1p
.ends ideal_series
