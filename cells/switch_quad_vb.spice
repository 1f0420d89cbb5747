* VB decoupling, a switch quad of 4 um gates whose drains, sources and body
* the block ties to VSS, so that the four 1.26 um fingers hold 0.25 pF on G

.include switch_quad.spice

.subckt switch_quad_vb DA SA DB SB G VSS
x1 DA SA DB SB G VSS switch_quad w=1.26u l=4u nf=1 dummies=1
.ends
