inverter chain of the lo path on its load, in the whole path with each pulse output on a lumped load

.param flo=2.4e9 tlo={1/flo} tedge=25p
.param settle=1 periods=1 steps=400
.param load=70f
.csparam tlo={tlo}
.csparam tstep={tlo/steps}
.csparam tstop={(settle+periods)*tlo}
.csparam from={settle*tlo}
.csparam periods={periods}
.csparam half={vdd/2}
.csparam supply={vdd}
.option reltol=1e-4 trtol=1e3

* the chain on LOIP feeds the start input of the gate of p0 and the end input
* of the gate of p1, and each chain feeds one start and one end input
xlo LOIP LOIN LOQP LOQN LO_P0 LO_P1 LO_P2 LO_P3 VDD 0 lo_path

* each pulse output on its route and coupled quad gates
cp0 LO_P0 0 {load}
cp1 LO_P1 0 {load}
cp2 LO_P2 0 {load}
cp3 LO_P3 0 {load}

vvdd VDD 0 {vdd}

* 50% inputs with the edges of the lo deck, i rising at tlo/8 and q a quarter period later
vloip LOIP 0 pulse(0 {vdd} {tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloin LOIN 0 pulse({vdd} 0 {tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqp LOQP 0 pulse(0 {vdd} {tlo/8+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqn LOQN 0 pulse({vdd} 0 {tlo/8+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
let last = time[length(time)-1]
echo "window $&from $&tstop $&periods"

* every crossing is the first after the input edge that causes it
let rises_at = from + tlo / 8
let falls_at = from + 5 * tlo / 8
let low = 0.2 * supply
let high = 0.8 * supply
@MEASURES@

* p0 rises after the chain on LOIP rises and falls after the chain on LOQN falls
let ends_at = from + 3 * tlo / 8
meas tran lead_from when v(xlo.chain_ip)=$&half rise=1 td=$&rises_at
meas tran lead_to when v(lo_p0)=$&half rise=1 td=$&rises_at
meas tran trail_from when v(xlo.chain_qn)=$&half fall=1 td=$&ends_at
meas tran trail_to when v(lo_p0)=$&half fall=1 td=$&ends_at
echo "gate lead $&lead_from $&lead_to"
echo "gate trail $&trail_from $&trail_to"
echo "supply $&supply"
if last ge tstop - tstep / 2
  echo "chain end"
else
  echo "run stopped at $&last before $&tstop"
end
.endc

.end
