* smallest closed p+ substrate tap ring the generator draws, a wire on VSS

.subckt guard_ring_min VSS
.ends
