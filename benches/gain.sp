gain of the mixer core, one tone at 2.44 GHz from a 100 ohm differential source

.param flo=2.4e9 frf=2.44e9 tlo={1/flo} tedge=25p vcm=0.6
.param prf_dbm=-30
.param vrf={sqrt(800*1e-3*10**(prf_dbm/10))}
.param settle=24 window=25n steps=400
.param vb_ic=0.9 k_ic=0.98
.csparam tlo={tlo}
.csparam tstop={settle*tlo+window}
.csparam window={window}
.csparam tstep={tlo/steps}
.csparam prf_dbm={prf_dbm}
* a fixed step that divides every lo edge keeps the step pattern periodic with the lo,
* because steps cut by the error control move with the signal and leak tones into
* neighbouring bins (accuracy is held by the step, checked by halving it)
.option reltol=1e-4 trtol=1e3

xdut RFP RFN IFIP IFIN IFQP IFQN LO_P0 LO_P1 LO_P2 LO_P3 VCM VDD 0 iq_mixer_core

* rf source, 50 ohm each side
vrfp rfp_src 0 dc 0 sin(0 {vrf/2} {frf})
vrfn rfn_src 0 dc 0 sin(0 {-vrf/2} {frf})
rsp rfp_src RFP 50
rsn rfn_src RFN 50

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep

* one if period, where 2.44 GHz is harmonic 61 of 40 MHz
let rf_diff = v(RFP) - v(RFN)
let if_i = v(IFIP) - v(IFIN)
let if_q = v(IFQP) - v(IFQN)
set nfreqs=64 fourgridsize=8192
fourier 40e6 rf_diff if_i if_q
echo "level $&prf_dbm"
.endc

.include $ROOT/benches/mixer_drive.inc

.end
