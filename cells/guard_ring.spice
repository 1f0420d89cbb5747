* closed p+ substrate tap ring strapped on metal1, a wire on VSS

.subckt guard_ring VSS
.ends
