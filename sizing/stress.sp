switch gate stress of the mixer core, lo with a 2.44 GHz tone from a 100 ohm differential source

.param flo=2.4e9 frf=2.44e9 tlo={1/flo} tedge=25p vcm=0.6
.param prf_dbm=2.68
.param vrf={sqrt(800*1e-3*10**(prf_dbm/10))}
.param settle=24 window=25n steps=200
* start=1 holds the lo outputs at rest*vdd for idle lo periods and then starts it
.param start=0 rest=0 idle=1
.param vb_ic=0.9 k_ic=0.98
.param t0={idle*tlo}
.csparam tlo={tlo}
.csparam tstep={tlo/steps}
.csparam tstop={start*t0+settle*tlo+window}
.csparam from={start*t0+(1-start)*settle*tlo}
* fixed step of tlo/steps
.option reltol=1e-4 trtol=1e3

xdut RFP RFN IFIP IFIN IFQP IFQN LO_P0 LO_P1 LO_P2 LO_P3 VCM VDD 0 iq_mixer_core

vvdd VDD 0 {vdd}
vvcm VCM 0 {vcm}

* rf source, 50 ohm each side
vrfp rfp_src 0 dc 0 sin(0 {vrf/2} {frf})
vrfn rfn_src 0 dc 0 sin(0 {-vrf/2} {frf})
rsp rfp_src RFP 50
rsn rfn_src RFN 50

* ideal 25% pulses, phase n rising at n tlo/4 (after t0 in start mode)
* the series step falls from rest*vdd to 0 during the first edge of phase 0, so a
* high rest leaves phase 0 high and drops the other three at t0
vlo0 LO_P0 hold0 pulse(0 {vdd} {start*t0+0*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo1 LO_P1 hold1 pulse(0 {vdd} {start*t0+1*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo2 LO_P2 hold2 pulse(0 {vdd} {start*t0+2*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo3 LO_P3 hold3 pulse(0 {vdd} {start*t0+3*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vhold0 hold0 0 pwl(0 {start*rest*vdd} {t0} {start*rest*vdd} {t0+tedge} 0)
vhold1 hold1 0 pwl(0 {start*rest*vdd} {t0} {start*rest*vdd} {t0+tedge} 0)
vhold2 hold2 0 pwl(0 {start*rest*vdd} {t0} {start*rest*vdd} {t0+tedge} 0)
vhold3 hold3 0 pwl(0 {start*rest*vdd} {t0} {start*rest*vdd} {t0+tedge} 0)

* if load
cifip IFIP 0 1p
cifin IFIN 0 1p
cifqp IFQP 0 1p
cifqn IFQN 0 1p

* in steady mode each gate starts at its settled off level, because the gate bias
* takes several time constants to forget the start. In start mode the gates start
* at vb, where the operating point puts them, so vb_ic must be the core's vb.
* vb is held as well, because the held gates would otherwise pull an on-chip vb
* off its operating point through rb, and it recovers slowly.
.ic v(xdut.g_p0)={vb_ic-0.25*k_ic*vdd*(1-start)} v(xdut.g_p1)={vb_ic-0.25*k_ic*vdd*(1-start)}
.ic v(xdut.g_p2)={vb_ic-0.25*k_ic*vdd*(1-start)} v(xdut.g_p3)={vb_ic-0.25*k_ic*vdd*(1-start)}
.ic v(xdut.vb)={vb_ic}
.ic v(IFIP)={vcm} v(IFIN)={vcm} v(IFQP)={vcm} v(IFQN)={vcm}

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep

* meas reads 0 over a window past the end of the record, so the window is printed
* and the end line is only written when the run reached tstop
let last = time[length(time)-1]
echo "window $&from $&last"

* switch, gate, drain (if side), source (rf side)
set switches = ( q0a q0b q1a q1b q2a q2b q3a q3b )
set gates = ( g_p0 g_p0 g_p1 g_p1 g_p2 g_p2 g_p3 g_p3 )
set drains = ( ifip ifin ifqp ifqn ifin ifip ifqn ifqp )
set sources = ( xdut.rf_p xdut.rf_n xdut.rf_p xdut.rf_n xdut.rf_p xdut.rf_n xdut.rf_p xdut.rf_n )

* largest gate-source and gate-drain voltage of each switch
let largest = -1
set largest_name = none
let largest_at = 0
let index = 1
while index le 8
  unlet peak_gs peak_gd at_gs at_gd
  let stress_gs = abs(v(xdut.$gates[$&index]) - v($sources[$&index]))
  let stress_gd = abs(v(xdut.$gates[$&index]) - v($drains[$&index]))
  meas tran peak_gs max stress_gs from=$&from to=$&tstop
  meas tran at_gs max_at stress_gs from=$&from to=$&tstop
  meas tran peak_gd max stress_gd from=$&from to=$&tstop
  meas tran at_gd max_at stress_gd from=$&from to=$&tstop
  echo "switch $switches[$&index] gs $&peak_gs gd $&peak_gd"
  if peak_gs gt largest
    let largest = peak_gs
    let largest_at = at_gs
    set largest_name = "$switches[$&index] gs"
  end
  if peak_gd gt largest
    let largest = peak_gd
    let largest_at = at_gd
    set largest_name = "$switches[$&index] gd"
  end
  let index = index + 1
end

* gate swing
foreach gate g_p0 g_p1 g_p2 g_p3
  unlet gate_peak gate_low
  meas tran gate_peak max v(xdut.$gate) from=$&from to=$&tstop
  meas tran gate_low min v(xdut.$gate) from=$&from to=$&tstop
  echo "gate $gate peak $&gate_peak min $&gate_low"
end
meas tran vb_average avg v(xdut.vb) from=$&from to=$&tstop

* charge that the pulse sources deliver, positive part only
let load = 0
foreach source vlo0 vlo1 vlo2 vlo3
  unlet source_mean
  let delivered = -i($source)
  let positive = (delivered + abs(delivered))/2
  meas tran source_mean avg positive from=$&from to=$&tstop
  let load = load + source_mean
end
let load_ma = 1e3*load

echo "vb_mean_v = $&vb_average"
echo "lo_load_ma = $&load_ma"
echo "vgs_max_v = $&largest"
echo "worst $largest_name at $&largest_at"
if last ge tstop - tstep/2
  echo "stress end"
else
  echo "run stopped at $&last before $&tstop"
end
.endc

.end
