* VB decoupling cap, 1 pF, one 25.77 um unit

.subckt cmim_array_vb PLUS1 MINUS1
xc1 PLUS1 MINUS1 cap_cmim w=25.77u l=25.77u
.ends
