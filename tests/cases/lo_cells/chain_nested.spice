* the same chain as two instances of inverters from another file
.include chain_inverters.spice

.subckt inverter_chain_lo IN OUT VDD VSS
x1 IN mid VDD VSS inverter_small
x2 mid OUT VDD VSS inverter_large
.ends
