* the default array with 2 um units, the smallest the generator draws

.include cmim_array.spice

.subckt cmim_array_min PLUS1 MINUS1 PLUS2 MINUS2
x1 PLUS1 MINUS1 PLUS2 MINUS2 cmim_array w=2u l=2u
.ends
