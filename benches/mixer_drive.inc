* lo drive, supplies, if load, start state and settling guard of the mixer benches
* included after the bench's own control block, which sets tlo, tstop and window

vvdd VDD 0 {vdd}
vvcm VCM 0 {vcm}

* ideal 25% pulses, each phase low at t = 0
vlo0 LO_P0 0 pulse(0 {vdd} {0*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo1 LO_P1 0 pulse(0 {vdd} {1*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo2 LO_P2 0 pulse(0 {vdd} {2*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo3 LO_P3 0 pulse(0 {vdd} {3*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})

* if load
cifip IFIP 0 1p
cifin IFIN 0 1p
cifqp IFQP 0 1p
cifqn IFQN 0 1p

* each gate starts at its settled off level and each if pin at vcm, because the
* gate bias would otherwise take several time constants to forget the start;
* vb is held too, because the operating point with the gates held away from vb
* would otherwise draw a made-on-chip vb down through the bias resistors
.ic v(xdut.vb)={vb_ic}
.ic v(xdut.g_p0)={vb_ic-0.25*k_ic*vdd} v(xdut.g_p1)={vb_ic-0.25*k_ic*vdd}
.ic v(xdut.g_p2)={vb_ic-0.25*k_ic*vdd} v(xdut.g_p3)={vb_ic-0.25*k_ic*vdd}
.ic v(IFIP)={vcm} v(IFIN)={vcm} v(IFQP)={vcm} v(IFQN)={vcm}

.control
* gate settling over the last two lo periods before the window opens
let start = tstop - window
let from = start - tlo
let before = start - 2*tlo
meas tran vb_mean avg v(xdut.vb) from=$&from to=$&start
foreach gate g_p0 g_p1 g_p2 g_p3
  meas tran gate_mean avg v(xdut.$gate) from=$&from to=$&start
  meas tran gate_peak max v(xdut.$gate) from=$&from to=$&start
  meas tran gate_before max v(xdut.$gate) from=$&before to=$&from
  echo "guard $gate $&gate_mean $&vb_mean $&gate_peak $&gate_before"
end
echo "bench end"
.endc
