on-resistance and gate capacitance of one mixer switch at vcm

.param w=10u l=0.13u nf=8 vcm=0.6
.param gate=1.8 low=0.6 high=1.8
.param step=1m points=11 frequency=1e6
.param hold=0.5n ramp=1n tstep=1p
.csparam vcm={vcm}
.csparam low={low}
.csparam high={high}
.csparam step={step}
.csparam points={points}
.csparam frequency={frequency}
.csparam tstep={tstep}
.csparam tstop={2*hold+ramp}

* one switch as switch_quad draws it: two units in parallel, body on vss
xa d g s 0 sg13_lv_nmos w={w} l={l} ng={nf}
xb d g s 0 sg13_lv_nmos w={w} l={l} ng={nf}

vd d 0 dc {vcm}
vs s 0 dc {vcm}
* op and ac take the dc value, the transient starts from the pwl at low
vg g 0 dc {gate} ac 1 pwl(0 {low} {hold} {low} {hold+ramp} {high} {2*hold+ramp} {high})

.control
set num_threads=1

* operating point at vds = 0
op
let gate_v = v(g)
print gate_v
let low_v = low
print low_v
let high_v = high
print high_v
let gds_ron_ohm = 1 / (@n.xa.nsg13_lv_nmos[gds] + @n.xb.nsg13_lv_nmos[gds])
print gds_ron_ohm
let current_zero = i(vd)
let cgg = vector(points)
let index = 0

* on-resistance from a small step across the switch
let drain = vcm + step / 2
let source = vcm - step / 2
alter vd dc = $&drain
alter vs dc = $&source
op
let ron_ohm = step / (op1.current_zero - i(vd))
print ron_ohm
alter vd dc = $&vcm
alter vs dc = $&vcm

* small-signal cgg from low to high, averaged by the trapezoid rule
* each analysis opens a new plot, so the count and the points are kept in op1
repeat $&points
  let vpoint = low + (high - low) * op1.index / (points - 1)
  alter vg dc = $&vpoint
  ac lin 1 $&frequency $&frequency
  let op1.cgg[op1.index] = real(-imag(i(vg)) / (2 * pi * frequency))
  let op1.index = op1.index + 1
end
setplot op1
let cgg_avg_f = (mean(cgg) * points - (cgg[0] + cgg[points - 1]) / 2) / (points - 1)
print cgg_avg_f

* charge taken by the gate over the ramp
tran $&tstep $&tstop 0 $&tstep
meas tran qgate integ i(vg) from=0 to=$&tstop
let charge_c = -qgate
print charge_c
let cgate_f = charge_c / (high - low)
print cgate_f

echo "device end"
.endc

.end
