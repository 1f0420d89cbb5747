* study cores with ideal switches, for the cross-checks of the benches
* each switch is a conductance that is linear in the signal and steps at the gate's
* mid-swing, vb + 0.25 k vdd, which is where the lo pulse crosses vdd/2

.subckt ideal_switch D S G VDD VSS ron=40 vb=0.9 k=0.98 width=20m
bsw D S i={(v(D)-v(S))*(1e-9 + 1/ron/(1+exp(-(v(G,VSS)-vb-0.25*k*v(VDD,VSS))/width)))}
.ends

* the eight switches, wired as the four quads of the study core
.subckt ideal_quads rf_p rf_n IFIP IFIN IFQP IFQN g_p0 g_p1 g_p2 g_p3 VDD VSS ron=40 vb=0.9 k=0.98 width=20m
xa0 IFIP rf_p g_p0 VDD VSS ideal_switch ron={ron} vb={vb} k={k} width={width}
xb0 IFIN rf_n g_p0 VDD VSS ideal_switch ron={ron} vb={vb} k={k} width={width}
xa1 IFQP rf_p g_p1 VDD VSS ideal_switch ron={ron} vb={vb} k={k} width={width}
xb1 IFQN rf_n g_p1 VDD VSS ideal_switch ron={ron} vb={vb} k={k} width={width}
xa2 IFIN rf_p g_p2 VDD VSS ideal_switch ron={ron} vb={vb} k={k} width={width}
xb2 IFIP rf_n g_p2 VDD VSS ideal_switch ron={ron} vb={vb} k={k} width={width}
xa3 IFQN rf_p g_p3 VDD VSS ideal_switch ron={ron} vb={vb} k={k} width={width}
xb3 IFQP rf_n g_p3 VDD VSS ideal_switch ron={ron} vb={vb} k={k} width={width}
.ends

* the gate load stands in for the switch gates, so that k is that of the study core
.subckt ideal_core RFP RFN IFIP IFIN IFQP IFQN LO_P0 LO_P1 LO_P2 LO_P3 VCM VDD VSS
+ ron=40 width=20m cg=33f cc=2p rb=2k cdc=5p rif=20k vb=0.9
cdcp RFP rf_p {cdc}
cdcn RFN rf_n {cdc}
xswitches rf_p rf_n IFIP IFIN IFQP IFQN g_p0 g_p1 g_p2 g_p3 VDD VSS ideal_quads
+ ron={ron} vb={vb} k={cc/(cc+cg)} width={width}
cg0 g_p0 VSS {cg}
cg1 g_p1 VSS {cg}
cg2 g_p2 VSS {cg}
cg3 g_p3 VSS {cg}
xdrive LO_P0 LO_P1 LO_P2 LO_P3 g_p0 g_p1 g_p2 g_p3 vb IFIP IFIN IFQP IFQN VCM VSS study_drive
+ cc={cc} rb={rb} rif={rif}
vvb vb VSS {vb}
.ends

* a memoryless cubic in front of the ideal switches, with a known intercept
* the pins are sensed without load, so the cubic sees the open-circuit source voltage,
* and an input intercept of iip3 dBm available from 100 ohm differential is a
* differential amplitude of sqrt(0.8 * 10^(iip3/10)) V, where a3 = -4 / (3 amplitude^2)
.subckt cubic_core RFP RFN IFIP IFIN IFQP IFQN LO_P0 LO_P1 LO_P2 LO_P3 VCM VDD VSS
+ iip3=10 ron=40 width=20m cg=33f cc=2p rb=2k rif=20k vb=0.9
.param a3={-4/(3*0.8*10**(iip3/10))}
* the cube is written as a product, because ngspice takes x**3 as |x|**3
bp rf_p VSS v={v(VCM,VSS) + 0.5*(v(RFP,RFN) + a3*v(RFP,RFN)*v(RFP,RFN)*v(RFP,RFN))}
bn rf_n VSS v={v(VCM,VSS) - 0.5*(v(RFP,RFN) + a3*v(RFP,RFN)*v(RFP,RFN)*v(RFP,RFN))}
xswitches rf_p rf_n IFIP IFIN IFQP IFQN g_p0 g_p1 g_p2 g_p3 VDD VSS ideal_quads
+ ron={ron} vb={vb} k={cc/(cc+cg)} width={width}
cg0 g_p0 VSS {cg}
cg1 g_p1 VSS {cg}
cg2 g_p2 VSS {cg}
cg3 g_p3 VSS {cg}
xdrive LO_P0 LO_P1 LO_P2 LO_P3 g_p0 g_p1 g_p2 g_p3 vb IFIP IFIN IFQP IFQN VCM VSS study_drive
+ cc={cc} rb={rb} rif={rif}
vvb vb VSS {vb}
.ends
