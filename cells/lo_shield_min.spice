* grounded LO shield: a 10 um LO route at the least widths and spacings
* the route is one net, labelled LO at both ends, and the shield has no device

.subckt lo_shield_min LO VSS
.ends
