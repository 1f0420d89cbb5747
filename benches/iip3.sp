two-tone intercept of the mixer core, tones at 2.44 and 2.46 GHz from a 100 ohm differential source

.param flo=2.4e9 f1=2.44e9 f2=2.46e9 tlo={1/flo} tedge=25p vcm=0.6
.param prf_dbm=-20
.param vrf={sqrt(800*1e-3*10**(prf_dbm/10))}
.param settle=96 window=50n steps=400
.param vb_ic=0.9 k_ic=0.98
.csparam tlo={tlo}
.csparam tstop={settle*tlo+window}
.csparam window={window}
.csparam tstep={tlo/steps}
.csparam prf_dbm={prf_dbm}
* a fixed step that divides every lo edge keeps the step pattern periodic with the lo,
* because steps cut by the error control move with the signal and leak tones into
* neighbouring bins (accuracy is held by the step, checked by halving it)
.option reltol=1e-5 trtol=1e3

xdut RFP RFN IFIP IFIN IFQP IFQN LO_P0 LO_P1 LO_P2 LO_P3 VCM VDD 0 iq_mixer_core

* two tones, each at prf_dbm, 50 ohm each side
vrfp1 rfp_mid 0 dc 0 sin(0 {vrf/2} {f1})
vrfp2 rfp_src rfp_mid dc 0 sin(0 {vrf/2} {f2})
vrfn1 rfn_mid 0 dc 0 sin(0 {-vrf/2} {f1})
vrfn2 rfn_src rfn_mid dc 0 sin(0 {-vrf/2} {f2})
rsp rfp_src RFP 50
rsn rfn_src RFN 50

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep

* one 50 ns window: im3 at 20 and 80 MHz, the tones at 40 and 60 MHz
let if_i = v(IFIP) - v(IFIN)
let if_q = v(IFQP) - v(IFQN)
set nfreqs=8 fourgridsize=16384
fourier 20e6 if_i if_q
echo "level $&prf_dbm"
.endc

.include $ROOT/benches/mixer_drive.inc

.end
