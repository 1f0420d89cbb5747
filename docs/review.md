# Review table

Each finding of the design review of the plan, and each case of the later review that was shown by simulation, has a row here. A row names the test or run that will guard the finding, the step of the order of work in the architecture that builds it, and its state. A finding stays open until its guard runs in CI.

| Id | Finding | Guarded by | Step | State |
|---|---|---|---|---|
| R1 | 25% pulse lost in the buffer chain | the LO path step of docs/sizing.md (`tclsh sizing/size_iq_mixer.tcl --lo`): the pulse is formed only in the pulse gates, the duty of every phase is read by its mean and by its crossings at 1.2 V at all seven corners, and the pulse peak at 1.08 V at ss_cold and ss_hot; lo bench rows lo_duty and lo_duty_edges on the block | 4, 8 | sized at schematic level: the chosen LO path (nand_medium, two-stage chains, gates resting low) reads 25.2 to 29.1% at 1.2 V, 0.87 point inside the bound against the 1.5 points kept (release:miss:lo_duty_margin), and its pulses peak at 0.83 V of 1.08 V at ss_hot, see L1; lo bench open |
| R2 | IIP3 at ss_cold, not gain, sets the switch | the sweep of docs/sizing.md (`make sizing`), IIP3 at ss_cold, ss_hot and tt of 36 points of switch width, coupling ratio and VB network, the point chosen on its least margin, and iip3 on the extracted core | 2, 4, 7 | in force at schematic level; the chosen point (w10u_k0.7_replica) reads +8.62 dBm at ss_hot and +10.44 dBm at ss_cold with ideal pulses, but +0.65 and +3.66 dBm through its LO path (see L1); extracted core open |
| R3 | IIP3 figure depends on tolerance and level | reltol 1e-5 in `benches/iip3.sp` at a fixed step, tests bench-slope-tt and bench-slope-ss_cold (IM3 slope 3 +- 0.3 between -25 and -20 dBm), bench-floor (linear switches at least 30 dB under), bench-step (halved step within 0.05 dB) and bench-cubic (known intercept within 0.5 dB) in `tests/mixer_bench.test` | 2 | in force on the schematic study core |
| R4 | coupled gates do not start at their bias | settling guard in `benches/mixer_drive.inc` and `benches/post/mixer.tcl`, tests bench-guard-trips (gates started at VB) and bench-guard-settled in `tests/mixer_bench.test`, and the post-guard tests of `tests/bench_post.test` at 4.9 and 5.1 mV | 2 | in force on the schematic study core |
| R5 | gate limit on the wrong voltage | the gate-stress bench of the sizing study (`sizing/stress.sp`), VGS and VGD of all eight switches, steady and from LO start, in docs/sizing.md; row switch_gate_voltage on the block's LO bench | 2, 4, 8 | sized at schematic level with ideal pulses, chosen point 1.477 V steady and 1.589 V from LO start at a low rest at ff_cold, read again with VB free and the chosen VB network (see V1); not yet run through the LO path; LO bench open |
| R6 | CI over 60 minutes on 2 cores | run table in docs/ci-budget.md, priced from report.json by every issue that adds runs | 1 | in force, table started with the switch quad cells |
| R7 | p1db and nf short forms too long | single-transient short forms priced in the run table, sweeps in `make characterise` | 12 | open, no stretch bench yet |
| R8 | gain bench measures RF at the wrong frequency | test bench-ideal-exact, the ideal-switch core through the gain bench against a direct integration of the same circuit within 0.05 dB; test bench-ideal-closed-form against -0.91 dB is a listed miss, see below | 2, 7 | in force on the schematic study core, closed form open |
| R9 | IF short planted as metal cannot be caught | if_short_gain planted as a few-ohm rsil bridge between the IF routes | 7 | open, no block layout yet |
| R10 | quarter-width final buffer may not move duty | the fault tried on the schematic items first, kept as a listed miss if the duty stays inside 20 to 30% | 5, 8 | open, no LO path yet |
| R11 | LO current cross-check used a power and half the charge | f VDD times the switched capacitance of every node plus 0.75 k^2 VDD / Rb and the VB feed (sizing/lo_charge.tcl), within 25% of the simulated current: the chosen combination in docs/sizing.md and test lo-charge-compare in tests/lo_charge.test; lo.idd_ma on the block | 4, 8 | in force at schematic level, 2.515 mA estimated against 2.809 mA simulated at ff_cold (-10.5%); lo bench open |
| R12 | steps of work far larger than three hours | twelve steps of one generator, assembly or study each, faults two or three an issue | all | in force |
| S1 | gate voltage sized and measured with no RF signal | the sizing sweep's gate table with the +2.68 dBm tone over a 25 ns beat, steady and from LO start, at ff_cold and ff_hot (docs/sizing.md, `make sizing`), with the hand checks of tests/sizing_stress.test; the lo bench with the same tone | 2, 4, 8 | sized at schematic level, see below; LO bench open, rule written into the pending row of switch_gate_voltage |
| S2 | gain bench reads the RF amplitude from one RF period | test bench-gain-leak, a 2.4 GHz tone at a tenth of the RF amplitude added at the pins, at two window ends a quarter LO period apart, within 0.05 dB | 2 | in force on the schematic study core |
| S3 | ideal-switch gain through the gain bench is not the closed form | test bench-ideal-exact in `tests/mixer_bench.test`: ideal switches of the sized on-resistance through the gain bench against a direct integration of the same circuit (`benches/study/ideal_exact.tcl`) within 0.05 dB; test bench-ideal-closed-form against 20 log10(2 sqrt 2 / pi) = -0.91 dB stays a listed miss in `tests/misses` and in signoff/pending (release:miss:ideal_switch_closed_form), because the bench's 50 ohm source puts the IF staircase on the pins | 2 | in force on the schematic study core; closed form open |
| L1 | switch size rests on a wrong LO-current factor | the LO path step of docs/sizing.md: five LO path candidates (NOR2, and NAND2 with an inverter at four sizes) on each of the seven switch points that keep their margins with ideal pulses, at every corner, with the simulated supply current in place of the 2.1 factor, and gain and IIP3 through the LO path for the four screened combinations | 4 | in force at schematic level; no combination keeps every margin, see below; release:miss rows in signoff/pending |
| M1 | I/Q phase error under mismatch may bind before the LO current | 40 fixed-seed samples of mos_tt_mismatch for each screened combination in docs/sizing.md, with every LO path device one instance a finger, and the chain delay spread against the kit's threshold spread (sizing/lo_spread.tcl, tests/lo_spread.test) | 4 | in force at schematic level; the chosen combination reads a mean of -0.262 and a sigma of 0.659 degree, 2.239 degree at 3 sigma against 2; release:miss:lo_phase_mismatch |
| A1 | DC-block cap never sized, and the block area does not hold | the DC-block step of docs/sizing.md (`tclsh sizing/size_iq_mixer.tcl --network`): Cdc of 0.5, 1, 1.5, 2, 3 and 5 pF at the chosen point with the 3.75 ohm of the DC-block array in the study core, gain and IIP3 at tt, ss_cold and ss_hot and the gate voltage with the +2.68 dBm tone at ff_cold and ff_hot, the smallest Cdc within 0.5 dB of 5 pF that keeps the margins, and the gain loss against the series divider of Cdc and the input impedance read at RF, within 0.3 dB (tests/sizing_dcblock.test); docs/area.md from signoff's cell areas against the project's 10000 um2 (`make area`, sizing/area.tcl, tests/area.test); the packed cap arrays' coupling between groups and their area against their MIM area in docs/passives.md (`make passives`, benches/passives/coupling.tcl, tests/coupling.test) | 4 | sized at schematic level: Cdc 1.5 pF, 0.36 dB under the 5 pF gain at worst, hand loss within 0.01 dB there; the cap arrays are packed without routing channels (issue 18): cmim_array_dc is 3483 um2, 1.75 times its MIM area, and reads 2.76 ohm, under the 3.75 ohm of the step, and cmim_array_cc is 2379 um2 with at most 1.56 fF between any two of its groups against the 2 fF bound (docs/passives.md, `make passives`); the block estimate is 12509.5 um2 against the 10000 um2 target (docs/area.md, `make area`, release:miss:block_area) |
| V1 | VB collapses after an LO start | the VB step of docs/sizing.md: sizing/start.sp starts the study core from its operating point at rest with VB free, 33 variants of feed scale, Cvb (0.25 to 6 pF, MIM or MOS) and rest state at ss_cold, ff_cold and ff_hot, with the bounds VB at least VCM + 0.1 V and recovery within 10 mV in 500 ns (tests/sizing_start.test), the hand dip at ff_cold within 25%, and the gate voltage from start read again with each rest state's network | 4 | sized at schematic level: the pulse gates rest low (two-stage chains) with a feed of 100 um, a 200 um diode and a 0.25 pF MOS cap (switch_quad_vb); VB rises by at most 57 mV and is back within 10 mV of its rest value 28.3 ns after start (ss_cold), and the gate voltage from start is 1.589 V at ff_cold; a high rest needs 2 pF and a four-times feed (3408 um2 against 1571 um2); hand dip 0.283 V against 0.240 V simulated |
| G1 | gate stress binds at ss and 1.32 V, which no run looks at | the stress set of the VB form step (`tclsh sizing/size_iq_mixer.tcl --forms`, docs/sizing.md, VB forms over the supply range): the largest gate-to-channel voltage with the +2.68 dBm tone, steady and from LO start at the low rest, over a whole beat, at ff_cold, ff_hot, and ss_cold and ss_hot at 1.32 V, each with the MIM at 1.1 times nominal (cap_wcs), the off margin at ff_hot, and IIP3 at ss_cold and ss_hot at 1.08 V with the MIM at 0.9 times nominal (cap_bcs) as well; tests forms-record-chosen and forms-record-stress-hand; the lo bench's short form with LO start at the chosen rest | 4, 8 | in force at schematic level with ideal pulses: the replica as chosen before reads 1.724 V from LO start at ss_cold, 1.32 V, and the chosen threshold_falling form 1.588 V with an off margin of 0.496 V and its start bounds held; the lo bench on the block is open |
| F2 | opened LO gate via cannot fail the conversion-gain row | the gain bench's I/Q gain match and the project's row iq_gain_match (at most 0.2 dB at every corner), which fault lo_via_open_gain targets; a high shunt on every node (`.option rshunt`) in the benches that may meet an open plate; LVS for lo_via_open_lvs | 7 | open; the gain bench prints no I/Q match yet, and the two faults stand in signoff/pending as release:fault rows |
| B2 | core rows beside the block's rows break the run budget | the whole block's signoff run projected in docs/ci-budget.md before the core's rows land, and the core's rows giving way to the block's rows with the same limits | 7, 9 | open, no extracted core yet |
| P1 | LO drive issue held several issues, and its record rule contradicted itself | the LO drive split into three issues taken in order (these repairs and tests, then the VB network on the stress set of G1 with the ideal-pulse sweep run again through the committed step commands, then the first stage, the pulse logic and the choice), each record made by its committed step commands | 4 | in force in the order of the issues; the repairs land first, and the VB network and the LO path choice are open |
| K1 | which LO segments are shielded was not decided, and a shielded gate net costs IIP3 | each lo_p route from its pulse gate to its coupling cap drawn over a grounded shield for its whole length, each coupling cap placed by its quad inside the quad's guard-ring region so that its gate net is a short stub, the LO drive study loading lo_p with the shield's measured capacitance per um over the planned route and g_p with the stub's estimate, and the shield part of rules/rf_layout.py | 6, 7, 8 | open; the shield generator is drawn (lo_shield, docs/lo-shield.md: 0.245 fF/um to VSS for a 0.5 um Metal2 route over Metal1 with side wires at 0.5 um, from `tclsh benches/layout/shield.tcl`), but the LO path study still loads lo_p with 15 fF of route and g_p with nothing |
| L2 | through the LO path, IIP3 at ss_hot falls under the row | the VB network's tracking over temperature and supply, the pulse logic's edges at 1.08 V and the first stage, chosen together on IIP3 through the LO path at ss_cold and ss_hot, with each switch gate's high and low level at each corner and supply in docs/sizing.md (VB forms, gate levels through the LO path) | 4 | open; the VB forms are measured apart from the pulse logic through nand_medium on the sized core: the chosen threshold_falling form reads +1.34 dBm at ss_hot (+1.22 dBm with the smaller MIM) and a gate high of 1.337 V, against +1.21 dBm (+0.91) and 1.322 V for the replica, so VB alone does not reach the row; the pulse logic and the first stage remain (release:miss:lo_path_iip3) |
| M2 | the 10 fF input bound holds the phase spread over the row | the charge that the four 50% sources deliver into the first stages counted in the LO current at each corner, in place of the 10 fF bound on the first stage's input | 4 | open; the LO path step still holds each first stage at the 10 fF bound, and the chosen combination reads 2.239 degrees at 3 sigma against 2 (release:miss:lo_phase_mismatch) |
| T2 | five own checks pass a mutation of what they check | tests sizing-limits-exact and sizing-lo-limits-exact (every figure exactly at its kept margin scores 1 and holds), start-bounds-lowest_exact and start-bounds-recovery_exact (VB lowest at exactly VCM + 0.1 V and recovery at exactly 500 ns pass), coupling-limit-at (exactly 2.000 fF between two groups passes), start-figures-before-start (a deeper dip before the LO start leaves the lowest VB unchanged), start-within-above-* and start-within-below-* (the hand dip within 25% of the simulated dip on either side, at, inside and past it) and sizing-lo-peak-lowest (the pulse peak of a combination is the lowest of its four phases, from planted records) | 4 | in force; each test passes on the tree and fails on a copy with its mutation applied; four of the cases first failed on floating point at the exact bound (a gate voltage of 1.60 V, a recovery of 500 periods of 1 ns, 2 fF summed from five capacitors, a hand dip 25% under), and the score, the VB bounds, the coupling check and the hand-dip check now compare at a stated resolution |

## S1. Gate voltage with an RF tone

The plan sized the gate drive with the switch channel held at 0.6 V, and its lo bench has no RF input. A tone at the input compression target (+2.68 dBm from the 100 ohm source, 1.218 V peak differential open-circuit) pulls an on switch's source or drain well below 0.6 V while its gate is high. The probe deck `benches/review/gate_voltage_rf.sp` has four 20 um switches, ideal 25% LO pulses through 2 pF, 20 kohm bias to VB 0.9 V, and 1 pF with 20 kohm on each IF pin. It printed these largest gate-to-source or gate-to-drain voltages.

| Run | Window | Largest VGS or VGD |
|---|---|---|
| ff_cold, no RF | two LO periods at 40 ns | 1.274 V |
| ff_cold, RF tone | two LO periods at 40 ns | 1.803 V |
| ff_cold, LO start from VB, RF tone | first 5 ns | 2.014 V |
| ff_hot, RF tone | two LO periods at 40 ns | 1.781 V |

Every run with the tone is over the 1.65 V limit of switch_gate_voltage. The RF and LO tones beat at 40 MHz, so a window of two LO periods reads a different figure wherever it lands (1.661 V at ff_cold with the window at 120 ns). The rule for the lo bench and for the sizing study is that lo.vgs_max_v is the worse of steady LO and LO start, with the tone at the compression target applied, at ff_cold and ff_hot, and over at least one whole 25 ns beat.

The sizing study (docs/sizing.md, from `make sizing`) moved the point. Its VB is a replica of VCM plus one VGS, which reads 0.947 V at ff_cold and 0.808 V at ff_hot, the coupling ratio is 0.7 and the pulse gates are to rest high, so the first gate excursion after LO start is downward. With the 40 um switches that the sweep chose first and the tone, the largest gate voltage was 1.449 V in the steady ff_cold run and 1.440 V from LO start at ff_hot. The LO path step then moved the point to 20 um switches at the same k and VB network (see L1), which read 1.480 V steady at ff_cold, 1.439 V from LO start at ff_hot, and 1.595 V from a low rest at ff_cold, all with ideal pulses. The bench and its hand checks are in sizing/stress.sp and tests/sizing_stress.test.

## R8. The ideal-switch gain in the gain bench

The plan expected ideal switches to read the 25% closed form 20 log10(2 sqrt 2 / pi) = -0.91 dB through the gain bench. That form holds for an RF voltage that the switches cannot load, with hold capacitors that average their whole window. The gain bench measures at the RF pins behind 50 ohm per side, and each pin carries the staircase of the four IF capacitors in turn, so ideal switches read between +0.18 dB at 10 ohm and -2.54 dB at 1000 ohm, and -0.15 dB at the 40 ohm of the study switch. A memoryless cubic that drives the same switches stiffly reads -0.93 dB on its fundamental. The figures are in `docs/bench-study.md`, from `tclsh benches/study/report.tcl`. The gain bench is therefore checked against a direct integration of the ideal-switch circuit (`benches/study/ideal_exact.tcl`), which agrees within 0.001 dB, and the closed-form case stays in `tests/misses` and `signoff/pending` as release:miss:ideal_switch_closed_form.

## S2. RF amplitude from one RF period

ngspice's `fourier` command analyses only the last period of the frequency it is given, so at 2.44 GHz it reads 0.41 ns of the record and cannot separate the RF tone from LO leakage at 2.4 GHz. The deck `benches/review/rf_fourier.sp` adds 2.5 mV at 2.4 GHz to a 25 mV tone at 2.44 GHz. At end times of 100 ns and 112.5 ns, `fourier 2.44e9` read 27.516 mV and 22.484 mV. Read as harmonic 61 of `fourier 40e6` over the last 25 ns, with nfreqs 64 and fourgridsize 8192, both read 24.9995 mV. A 10% error in the RF amplitude moves the gain by 0.9 dB, and the sign depends only on the end time, so repeated runs agree with each other.

Both decks were run once each as `PDK=ihp-sg13g2 ngspice -b DECK.sp` in a folder holding a copy of the kit's `.spiceinit`.

## L1 and M1. The LO path at schematic level

The LO path step of the sizing study (docs/sizing.md, written by `tclsh sizing/size_iq_mixer.tcl --from sizing/results.txt` from the record that `tclsh sizing/size_iq_mixer.tcl` and then its `--network` step made) drove each of the four switch points that keep their margins with ideal pulses through five LO path candidates at every corner. The chosen combination is the 20 um switch at k 0.7 with the replica VB (w10u_k0.7_replica) and the path nand_medium: two-stage chains of taper 2.99 from a 1.5 um first stage, a NAND2 of 6 um devices with the 1 um hold pmos, and an inverter of 8 and 12 um, with the pulse gates resting low. It draws at most 2.816 mA (ff_hot), so it holds the 3 mA row but not the 0.5 mA that the study keeps. Every 40 um point draws 2.59 mA or more and peaks at 0.75 V or less at 1.08 V, and the NOR2 path draws 3.72 mA or more. Through the LO path the chosen combination reads an IIP3 of +9.91 dBm at tt but +3.66 dBm at ss_cold and +0.65 dBm at ss_hot, where the 1.08 V supply leaves its pulses at 0.83 to 0.87 V, against +8.62 dBm at ss_hot with ideal pulses (case L2). Its duty at 1.2 V lies between 25.2 and 29.1%, 0.87 point inside the bound. Under mismatch its phase error reads 2.239 degrees at 3 sigma (mean -0.262 and sigma 0.659 degree), with each chain's first stage at the 10 fF input bound (case M2). The four stand in signoff/pending as release:miss:lo_path_iip3, lo_path_current, lo_phase_mismatch and lo_duty_margin, and docs/sizing.md names the lever for each.
