* closed p+ substrate tap ring round switch_quad_w20, strapped on metal1, a wire on VSS

.subckt guard_ring_quad VSS
.ends
