* schematic study core of the mixer: four switch quads, dc-block and coupling caps,
* gate bias to vb and if bias to vcm
* the coupling, bias, dc-block and vb decoupling passives are ideal, because this core
* only proves the benches and the sizing

* gate coupling, gate bias and if bias, shared by every study core
.subckt study_drive LO_P0 LO_P1 LO_P2 LO_P3 g_p0 g_p1 g_p2 g_p3 vb IFIP IFIN IFQP IFQN VCM VSS
+ cc=2p rb=2k rif=20k
cc0 LO_P0 g_p0 {cc}
cc1 LO_P1 g_p1 {cc}
cc2 LO_P2 g_p2 {cc}
cc3 LO_P3 g_p3 {cc}
rb0 g_p0 vb {rb}
rb1 g_p1 vb {rb}
rb2 g_p2 vb {rb}
rb3 g_p3 vb {rb}
rifip IFIP VCM {rif}
rifin IFIN VCM {rif}
rifqp IFQP VCM {rif}
rifqn IFQN VCM {rif}
.ends

.subckt study_core RFP RFN IFIP IFIN IFQP IFQN LO_P0 LO_P1 LO_P2 LO_P3 VCM VDD VSS
+ w=10u l=0.13u nf=8 cc=2p rb=2k cdc=5p rif=20k vb=0.9
+ vbform=0 rw=1u rl=100u wd=2u ngd=1 tap=0.5 cvb=1p rdc=0
+ cvbform=0 cvbw=20u cvbl=4u cvbng=4
+ ld=0.13u r2=100u wm=2u ngm=1 mim=1
* mim scales the MIM capacitors (coupling, dc block and an ideal vb cap) to a
* corner of the kit's cap_cmim: 1.1 at cap_wcs, 0.9 at cap_bcs

* dc block, with the series resistance of its array when rdc is given; the
* resistor sits on the pin side, where the rf source holds its far node, since
* on the switch side its node between cap and resistor had a dc path only
* through the off switches and the operating point at ss_cold did not converge
.if (rdc == 0)
cdcp RFP rf_p {cdc*mim}
cdcn RFN rf_n {cdc*mim}
.else
rdcp RFP dc_p {rdc}
rdcn RFN dc_n {rdc}
cdcp dc_p rf_p {cdc*mim}
cdcn dc_n rf_n {cdc*mim}
.endif

* p0 and p2 carry I, p1 and p3 carry Q, and p2 and p3 cross over
xq0 IFIP rf_p IFIN rf_n g_p0 VSS switch_quad w={w} l={l} nf={nf}
xq1 IFQP rf_p IFQN rf_n g_p1 VSS switch_quad w={w} l={l} nf={nf}
xq2 IFIN rf_p IFIP rf_n g_p2 VSS switch_quad w={w} l={l} nf={nf}
xq3 IFQN rf_p IFQP rf_n g_p3 VSS switch_quad w={w} l={l} nf={nf}

xdrive LO_P0 LO_P1 LO_P2 LO_P3 g_p0 g_p1 g_p2 g_p3 vb IFIP IFIN IFQP IFQN VCM VSS study_drive
+ cc={cc*mim} rb={rb} rif={rif}

* vb: an ideal source (vbform 0), or made on chip from vdd and decoupled by
* an ideal cap (cvbform 0) or an nmos with its gate on vb (cvbform 1)
.if (vbform == 0)
vvb vb VSS {vb}
.else
xvb vb VCM VDD VSS vb_network form={vbform} rw={rw} rl={rl} wd={wd} ngd={ngd} tap={tap}
+ ld={ld} r2={r2} wm={wm} ngm={ngm}
.if (cvbform == 0)
cvb vb VSS {cvb*mim}
.else
xcvb VSS vb VSS VSS sg13_lv_nmos w={cvbw} l={cvbl} ng={cvbng}
.endif
.endif
.ends

* the forms of vb made on chip
*  1: vcm plus the vgs of a diode-connected switch device, fed from vdd through rppd
*  2: the same replica, with vb tapped at a fraction tap of its vgs by an rppd divider
*  3: an rppd divider of vdd, vb at the fraction tap
*  4: the replica with vb taken below it through an rppd drop of length r2, which
*     carries a copy of the diode current made by a mirror of width wm in ngm
*     fingers, so that vb falls as the feed current rises with vdd
* rl is the length of the feed resistor (forms 1, 2 and 4) or of the whole divider
* (form 3), and ld the diode's gate length (forms 1, 2 and 4), which the mirror shares
.subckt vb_network vb VCM VDD VSS form=1 rw=1u rl=100u wd=2u ngd=1 tap=0.5
+ ld=0.13u r2=100u wm=2u ngm=1
.if (form == 1)
xfeed VDD vb VSS rppd w={rw} l={rl}
xdiode vb vb VCM VSS sg13_lv_nmos w={wd} l={ld} ng={ngd}
.elseif (form == 2)
xfeed VDD top VSS rppd w={rw} l={rl}
xdiode top top VCM VSS sg13_lv_nmos w={wd} l={ld} ng={ngd}
* the tap divider is long, so that it draws little beside the diode
xupper top vb VSS rppd w={rw} l={4*rl*(1-tap)}
xlower vb VCM VSS rppd w={rw} l={4*rl*tap}
.elseif (form == 4)
xfeed VDD top VSS rppd w={rw} l={rl}
xdiode top top VCM VSS sg13_lv_nmos w={wd} l={ld} ng={ngd}
xdrop top vb VSS rppd w={rw} l={r2}
xmirror vb top VCM VSS sg13_lv_nmos w={wm} l={ld} ng={ngm}
.else
xupper VDD vb VSS rppd w={rw} l={rl*(1-tap)}
xlower vb VSS VSS rppd w={rw} l={rl*tap}
.endif
.ends
