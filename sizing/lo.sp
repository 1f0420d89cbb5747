lo path of the mixer core: four 50% inputs through the chains and pulse gates to the coupled switch gates

.param flo=2.4e9 tlo={1/flo} tedge=25p vcm=0.6
.param settle=24 periods=10 steps=200
.param route=15f
.param vb_ic=0.9 k_ic=0.7 duty_ic=0.25
* 1 when the chains invert, so that the chain delay pairs the right edges
.param inverting=1
.csparam tlo={tlo}
.csparam flo={flo}
.csparam tstep={tlo/steps}
.csparam tstop={(settle+periods)*tlo}
.csparam from={settle*tlo}
.csparam periods={periods}
.csparam inverting={inverting}
.csparam half={vdd/2}
.csparam supply={vdd}
* fixed step of tlo/steps, as in the mixer benches; halving it to tlo/400 moved the
* phase error by 0.01 degree, the duty by 0.005 points and the current by 0.03%
.option reltol=1e-4 trtol=1e3

xdut RFP RFN IFIP IFIN IFQP IFQN LO_P0 LO_P1 LO_P2 LO_P3 VCM VDD 0 iq_mixer_core
xlo LOIP LOIN LOQP LOQN LO_P0 LO_P1 LO_P2 LO_P3 VDD 0 lo_path

vvdd VDD 0 {vdd}
vvcm VCM 0 {vcm}

* rf pins terminated in the source's 50 ohm, no signal
rsp RFP 0 50
rsn RFN 0 50

* route from each pulse gate to its coupling cap
croute0 LO_P0 0 {route}
croute1 LO_P1 0 {route}
croute2 LO_P2 0 {route}
croute3 LO_P3 0 {route}

* 50% inputs, i rising at tlo/8 and q a quarter period later
vloip LOIP 0 pulse(0 {vdd} {tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloin LOIN 0 pulse({vdd} 0 {tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqp LOQP 0 pulse(0 {vdd} {tlo/8+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqn LOQN 0 pulse({vdd} 0 {tlo/8+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})

* if load
cifip IFIP 0 1p
cifin IFIN 0 1p
cifqp IFQP 0 1p
cifqn IFQN 0 1p

* each gate starts near its settled off level and vb at its settled value, as in
* the mixer benches; p3 is high at t = 0 and the other three are low
.ic v(xdut.vb)={vb_ic}
.ic v(xdut.g_p0)={vb_ic-duty_ic*k_ic*vdd} v(xdut.g_p1)={vb_ic-duty_ic*k_ic*vdd}
.ic v(xdut.g_p2)={vb_ic-duty_ic*k_ic*vdd} v(xdut.g_p3)={vb_ic+(1-duty_ic)*k_ic*vdd}
.ic v(IFIP)={vcm} v(IFIN)={vcm} v(IFQP)={vcm} v(IFQN)={vcm}

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
let last = time[length(time)-1]
echo "window $&from $&tstop $&periods"

* level, peak, fundamental and time above mid-supply of each phase; the time
* above takes each step's share by linear interpolation between its ends, so
* it is the duty from the crossings with no crossing left to count
foreach phase lo_p0 lo_p1 lo_p2 lo_p3
  unlet level peak trough real imaginary
  meas tran level avg v($phase) from=$&from to=$&tstop
  meas tran peak max v($phase) from=$&from to=$&tstop
  meas tran trough min v($phase) from=$&from to=$&tstop
  let in_phase = v($phase) * cos(2 * pi * flo * time)
  let quadrature = v($phase) * sin(2 * pi * flo * time)
  meas tran real avg in_phase from=$&from to=$&tstop
  meas tran imaginary avg quadrature from=$&from to=$&tstop
  let offset = v($phase) - half
  let points = length(offset)
  let before = offset[0,points-2]
  let after = offset[1,points-1]
  let opens = time[0,points-2]
  let closes = time[1,points-1]
  let inside = (opens ge from - tstep / 100) * (closes le tstop + tstep / 100)
  let share = ((before + abs(before)) / 2 + (after + abs(after)) / 2) / (abs(before) + abs(after) + 1e-12)
  let above = share * (closes - opens) * inside
  let crossings = 100 * mean(above) * length(above) / (tstop - from)
  echo "phase $phase mean $&level peak $&peak trough $&trough fundamental $&real $&imaginary crossings $&crossings"
end

* delay of one chain on each edge, from an input edge to the output edge it
* causes: loin falls tlo/8 after the window opens and rises half a period
* later, and each output edge is counted from the input edge that causes it
let falls_at = from + tlo / 8
let rises_at = from + 5 * tlo / 8
unlet chain_rise chain_fall
if inverting
  meas tran chain_rise trig v(loin) val=$&half fall=1 td=$&from targ v(xlo.chain_in) val=$&half rise=1 td=$&falls_at
  meas tran chain_fall trig v(loin) val=$&half rise=1 td=$&from targ v(xlo.chain_in) val=$&half fall=1 td=$&rises_at
else
  meas tran chain_rise trig v(loin) val=$&half rise=1 td=$&from targ v(xlo.chain_in) val=$&half rise=1 td=$&rises_at
  meas tran chain_fall trig v(loin) val=$&half fall=1 td=$&from targ v(xlo.chain_in) val=$&half fall=1 td=$&falls_at
end
echo "chain chain_in $&chain_rise $&chain_fall"

* high and low level of each switch gate
foreach gate g_p0 g_p1 g_p2 g_p3
  unlet gate_peak gate_low
  meas tran gate_peak max v(xdut.$gate) from=$&from to=$&tstop
  meas tran gate_low min v(xdut.$gate) from=$&from to=$&tstop
  echo "gate $gate peak $&gate_peak min $&gate_low"
end

* supply current, and the charge that each input source delivers on its rising side
meas tran supply_mean avg i(vvdd) from=$&from to=$&tstop
let idd_ma = -1e3 * supply_mean
echo "idd_ma = $&idd_ma"
foreach source vloip vloin vloqp vloqn
  unlet source_mean
  let delivered = -i($source)
  let positive = (delivered + abs(delivered)) / 2
  meas tran source_mean avg positive from=$&from to=$&tstop
  let input_ff = 1e15 * source_mean * tlo / supply
  echo "input $source $&input_ff"
end
echo "supply $&supply"
if last ge tstop - tstep / 2
  echo "lo end"
else
  echo "run stopped at $&last before $&tstop"
end
.endc

.end
