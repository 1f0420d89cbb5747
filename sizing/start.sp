lo start of the mixer core with vb free, ideal 25% pulses from rest

.param flo=2.4e9 frf=2.44e9 tlo={1/flo} tedge=25p vcm=0.6
.param prf_dbm=-200
.param vrf={sqrt(800*1e-3*10**(prf_dbm/10))}
* the pulse outputs rest at rest*vdd for idle lo periods, then the lo runs for
* settle periods, the last tail of which give the settled figures
.param rest=1 idle=1 settle=1440 tail=48 steps=50
.param t0={idle*tlo}
.csparam tlo={tlo}
.csparam t0={t0}
.csparam tstep={tlo/steps}
.csparam tstop={t0+settle*tlo}
.csparam from={t0+(settle-tail)*tlo}
* fixed step of tlo/steps; abstol is 100 pA, because the default 1 pA stopped
* runs with a wide diode at ss_cold and ff_cold on a time step too small for
* the vcm source's current, and it moved vb by under 1 uV where both converge
.option reltol=1e-4 trtol=1e3 abstol=1e-10

xdut RFP RFN IFIP IFIN IFQP IFQN LO_P0 LO_P1 LO_P2 LO_P3 VCM VDD 0 iq_mixer_core

vvdd VDD 0 {vdd}
vvcm VCM 0 {vcm}

* rf source, 50 ohm each side
vrfp rfp_src 0 dc 0 sin(0 {vrf/2} {frf})
vrfn rfn_src 0 dc 0 sin(0 {-vrf/2} {frf})
rsp rfp_src RFP 50
rsn rfn_src RFN 50

* ideal 25% pulses, phase n rising at t0 + n tlo/4; the series step falls from
* rest*vdd to 0 during the first edge of phase 0, as in sizing/stress.sp
vlo0 LO_P0 hold0 pulse(0 {vdd} {t0+0*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo1 LO_P1 hold1 pulse(0 {vdd} {t0+1*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo2 LO_P2 hold2 pulse(0 {vdd} {t0+2*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo3 LO_P3 hold3 pulse(0 {vdd} {t0+3*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vhold0 hold0 0 pwl(0 {rest*vdd} {t0} {rest*vdd} {t0+tedge} 0)
vhold1 hold1 0 pwl(0 {rest*vdd} {t0} {rest*vdd} {t0+tedge} 0)
vhold2 hold2 0 pwl(0 {rest*vdd} {t0} {rest*vdd} {t0+tedge} 0)
vhold3 hold3 0 pwl(0 {rest*vdd} {t0} {rest*vdd} {t0+tedge} 0)

* if load
cifip IFIP 0 1p
cifin IFIN 0 1p
cifqp IFQP 0 1p
cifqn IFQN 0 1p

* no initial conditions: the operating point at rest sets vb and the gates,
* so vb is free to move once the lo starts

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
let last = time[length(time)-1]

* print and wrdata give twelve digits, which keep the period boundaries and
* the time points apart at 600 ns, where echo would give six
set numdgt=12
let t0_s = t0
let tlo_s = tlo
let tstop_s = tstop
let from_s = from
print t0_s tlo_s tstop_s from_s

let vb_rest_v = v(xdut.vb)[0]
print vb_rest_v

* with ideal pulses only the vb network draws from vdd
unlet supply_mean
meas tran supply_mean avg i(vvdd) from=$&from to=$&tstop
let feed_ua = -1e6 * supply_mean
print feed_ua

set wr_singlescale
set wr_vecnames
wrdata vb.txt v(xdut.vb)

if last ge tstop - tstep/2
  echo "start end"
else
  echo "run stopped at $&last before $&tstop"
end
.endc

.end
