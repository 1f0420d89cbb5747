* stand-in for switch_quad with A and B deliberately unequal: each switch is a
* resistor and a capacitor from drain to source, and B has twice those of A

.subckt switch_quad DA SA DB SB G VSS
ra DA SA 1k
ca DA SA 1f
rb DB SB 2k
cb DB SB 2f
.ends
