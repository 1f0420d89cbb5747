* grounded LO shield: a straight 50 um LO route on Metal2 over a Metal1 plane
* the route is one net, labelled LO at both ends, and the shield has no device

.subckt lo_shield LO VSS
.ends
