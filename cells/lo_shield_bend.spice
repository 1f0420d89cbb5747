* grounded LO shield: an LO route on Metal3 with two bends over a Metal1 plane
* the route is one net, labelled LO at both ends, and the shield has no device

.subckt lo_shield_bend LO VSS
.ends
