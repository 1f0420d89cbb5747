# Sizing of the mixer switches, their gate drive, the LO path, the DC block and the VB network

The chosen point (w10u_k0.7_replica) has switches of 20 um, each two units of 10 um in 8 fingers at 0.13 um, coupling caps of 121 fF for a coupling ratio k of 0.7, gate bias resistors of 23.1 kohm, and VB from the replica network, which gives 0.808 to 1.014 V over the corners. Its LO path is the candidate nand_medium of the section on the LO path, whose pulse gates rest low. The DC-block caps are 1.5 pF and the VB network is mos s2 0.25p of the section on VB at LO start. No combination of switch point and LO path holds every limit with its margin, and this is the best one found. Its least margin is on iip3_dbm (-0.78 of the margin it must keep).

The switch figures are from the schematic study core (benches/study/study_core.spice, four switch_quad cells with ideal coupling, bias and dc-block passives) with ideal 25% LO pulses of 25 ps edges, through the gain bench (benches/gain.sp), the two-tone bench (benches/iip3.sp) and the gate-stress bench (sizing/stress.sp). With ideal pulses the sweep would choose w20u_k0.7_replica, on an LO current estimated as 2.1 times the gate load. The LO path figures are from the same core driven by the LO path of each candidate (sizing/lo.sp, and the gain and two-tone benches with the LO path in place of the ideal pulses), and they replace that estimate. The command `make sizing` runs every step: the sweep, the LO path step, the checks of the chosen combination, and the DC-block and VB network steps at the chosen point, and `--lo`, `--checks` or `--network` runs a step again on the recorded sweep. Each records every run's figures in sizing/results.txt, and `tclsh sizing/size_iq_mixer.tcl --from sizing/results.txt` wrote this report and mixer/sizes.tcl and mixer/sizes.spice from that record.

Every ngspice run of the study goes through the run pool of benches/study/bench.tcl, which sets a breakpoint (`stop after`) just before the run's transient, so that the run stops after 4 times the transient's span over its largest step, plus 10000, accepted time points. A run at a fixed step takes about its span over its step, and a few more points after each source breakpoint, so the VB start run, with eight pulse and step sources at 50 steps a period, takes about 2.2 times its span over its step (test start-bound-room). A run that reaches the bound has a collapsing step, and the pool fails it and names its deck by the title line. ngspice accepts the itl5 option of SPICE, a limit on the iterations of a whole transient, but a run with itl5 at 50 went on to its 10008 points (test pool-itl5-unused), so the count of accepted points stands in for it. Each attempt at a point takes at most itl4 Newton iterations, and a failed attempt cuts the step until ngspice ends the run below its smallest step. Operating points and the single-frequency AC runs are bounded by ngspice's own counts, itl1 iterations with its gmin and source steps. The record was made before the pool set the bound.

## Switch device

One switch is two units in parallel, with drain and source at VCM (0.6 V) and the body on VSS. The on-resistance is taken with the gate at VCM + VDD, from a 1 mV step across the switch, and is compared with 1/gds of the operating point. The gate capacitance is the charge that the gate takes from VCM to VCM + VDD over that swing, compared with the average of the small-signal Cgg over the same swing. Each pair agrees within 2%, or the script stops.

| Switch width (um) | Corner | Ron (ohm) | 1/gds (ohm) | Gate charge over swing (fF) | Average Cgg (fF) |
|---|---|---|---|---|---|
| 10 | tt | 85.44 | 85.44 | 13.06 | 13.06 |
| 10 | ss_cold | 115.76 | 115.76 | 12.04 | 12.04 |
| 20 | tt | 39.70 | 39.70 | 25.96 | 25.96 |
| 20 | ss_cold | 52.09 | 52.09 | 23.98 | 23.98 |
| 40 | tt | 18.59 | 18.59 | 51.85 | 51.86 |
| 40 | ss_cold | 23.73 | 23.73 | 47.98 | 47.97 |

At the chosen point's own gate levels the switch reads 65.30 ohm at tt (gate at 1.558 V) and 70.35 ohm at ss_cold (gate at 1.581 V). Its gate charge over the swing from the off level is 25.02 fF at tt and 24.60 fF at ss_cold.

## Ideal conversion gain

| LO | Expression | Closed form (dB) | Reference BLE thesis, Table 3 (dB) | Thesis less closed form (dB) |
|---|---|---|---|---|
| 50%, double-balanced (reference BLE thesis, Section 3.2) | 20 log10(2/pi) | -3.92 | -1.32 | +2.60 |
| 25% | 20 log10(2 sqrt 2/pi) | -0.91 | -1.32 | -0.41 |

The thesis's post-layout figure lies above the 50% closed form, which real switches cannot pass, and 0.41 dB under the 25% closed form, so it is a 25% figure, as its receiver's LO is (Section 5.3).

## VB networks

VB is made on chip from VDD, in one of three forms. The replica is VCM plus the VGS of a diode-connected sg13_lv_nmos (L 0.13 um, source on VCM, body on VSS) fed from VDD through rppd, so that VB follows the switch threshold. The tapped replica takes VB at a fraction of that VGS through an rppd divider, and the divider takes VB at a fraction of VDD. The rppd bars are drawn in benches/study/study_core.spice (vb_network). The threshold is that of the kit's model at VGS = VDS = 0 with the source at VCM.

| Network | Form | rppd width (um) | Feed or divider length (um) | Diode width (um) | Fraction |
|---|---|---|---|---|---|
| replica | replica | 0.5 | 200 | 100 | none |
| tapped | tapped replica | 0.5 | 200 | 100 | 0.6 |
| divider | divider | 0.5 | 400 | none | 0.667 |

| VB (V) | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| replica | 0.928 | 1.014 | 0.881 | 0.947 | 0.808 | 0.956 | 0.904 |
| tapped | 0.791 | 0.824 | 0.761 | 0.804 | 0.723 | 0.807 | 0.777 |
| divider | 0.800 | 0.720 | 0.720 | 0.880 | 0.880 | 0.800 | 0.800 |
| threshold, 5 um unit | 0.520 | 0.592 | 0.532 | 0.485 | 0.419 | 0.546 | 0.491 |
| threshold, 10 um unit | 0.516 | 0.583 | 0.525 | 0.483 | 0.418 | 0.540 | 0.488 |
| threshold, 20 um unit | 0.506 | 0.572 | 0.514 | 0.476 | 0.411 | 0.530 | 0.480 |

## Sweep

Cc is set from k and the gate charge of the two switches on a gate net at tt, and Rb gives a bias time constant Rb (Cc + Cg) of 4 ns. The gain is the lower of I and Q, and the IIP3 the lower of I and Q from the worse IM3 product, at -30 and -20 dBm a tone. The off-state VGS is the off level VB - 0.25 k VDD less VCM at ff_hot, and its margin is the threshold less that VGS. The largest gate voltage is that of the next section.

| Point | Switch (um) | k | Cc (fF) | Rb (kohm) | Gain, worst (dB) | IIP3 ss_cold (dBm) | IIP3 ss_hot (dBm) | IIP3 tt (dBm) | Off VGS ff_hot (V) | Threshold margin (V) | Largest gate voltage (V) | LO estimate (mA) | Least margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| w5u_k0.6_replica | 10 | 0.6 | 39 | 61.2 | -1.15 | 5.00 | 3.17 | 6.64 | 0.010 | 0.408 | 1.483 | 0.42 | 0.06 (iip3_dbm) |
| w5u_k0.6_tapped | 10 | 0.6 | 39 | 61.2 | -1.80 | -2.34 | -0.66 | 2.19 | -0.075 | 0.494 | 1.395 | 0.42 | -1.78 (iip3_dbm) |
| w5u_k0.6_divider | 10 | 0.6 | 39 | 61.2 | -4.04 | -6.02 | -2.10 | 2.51 | 0.082 | 0.336 | 1.443 | 0.42 | -3.01 (iip3_dbm) |
| w5u_k0.7_replica | 10 | 0.7 | 61 | 45.9 | -0.95 | 7.71 | 5.80 | 9.30 | -0.023 | 0.441 | 1.624 | 0.50 | 0.52 (vgs_max_v) |
| w5u_k0.7_tapped | 10 | 0.7 | 61 | 45.9 | -1.26 | 1.00 | 2.15 | 5.46 | -0.108 | 0.527 | 1.535 | 0.50 | -0.67 (iip3_dbm) |
| w5u_k0.7_divider | 10 | 0.7 | 61 | 45.9 | -1.68 | -2.84 | 0.89 | 5.76 | 0.049 | 0.369 | 1.583 | 0.50 | -1.95 (iip3_dbm) |
| w5u_k0.8_replica | 10 | 0.8 | 104 | 30.6 | -0.83 | 9.99 | 8.13 | 11.53 | -0.056 | 0.474 | 1.767 | 0.58 | -2.34 (vgs_max_v) |
| w5u_k0.8_tapped | 10 | 0.8 | 104 | 30.6 | -1.01 | 4.16 | 4.93 | 8.32 | -0.141 | 0.560 | 1.676 | 0.58 | -0.52 (vgs_max_v) |
| w5u_k0.8_divider | 10 | 0.8 | 104 | 30.6 | -1.10 | 1.35 | 3.90 | 8.58 | 0.016 | 0.402 | 1.726 | 0.58 | -1.52 (vgs_max_v) |
| w5u_k0.9_replica | 10 | 0.9 | 235 | 15.3 | -0.74 | 11.92 | 10.16 | 13.43 | -0.089 | 0.507 | 1.914 | 0.68 | -5.28 (vgs_max_v) |
| w5u_k0.9_tapped | 10 | 0.9 | 235 | 15.3 | -0.86 | 7.24 | 7.59 | 10.77 | -0.174 | 0.593 | 1.822 | 0.68 | -3.44 (vgs_max_v) |
| w5u_k0.9_divider | 10 | 0.9 | 235 | 15.3 | -0.91 | 4.44 | 6.83 | 10.98 | -0.017 | 0.435 | 1.873 | 0.68 | -4.45 (vgs_max_v) |
| w10u_k0.6_replica | 20 | 0.6 | 78 | 30.8 | -0.75 | 7.90 | 5.82 | 9.30 | 0.010 | 0.408 | 1.453 | 0.84 | 0.94 (iip3_dbm) |
| w10u_k0.6_tapped | 20 | 0.6 | 78 | 30.8 | -1.02 | -0.41 | 1.08 | 4.83 | -0.075 | 0.493 | 1.376 | 0.84 | -1.14 (iip3_dbm) |
| w10u_k0.6_divider | 20 | 0.6 | 78 | 30.8 | -1.76 | -5.44 | -0.68 | 5.19 | 0.082 | 0.336 | 1.419 | 0.84 | -2.81 (iip3_dbm) |
| w10u_k0.7_replica | 20 | 0.7 | 121 | 23.1 | -0.64 | 10.44 | 8.62 | 11.72 | -0.023 | 0.441 | 1.589 | 0.99 | 1.21 (vgs_max_v) |
| w10u_k0.7_tapped | 20 | 0.7 | 121 | 23.1 | -0.80 | 3.74 | 4.60 | 8.37 | -0.108 | 0.526 | 1.516 | 0.99 | 0.25 (iip3_dbm) |
| w10u_k0.7_divider | 20 | 0.7 | 121 | 23.1 | -0.95 | -0.40 | 2.98 | 8.68 | 0.049 | 0.369 | 1.557 | 0.99 | -1.13 (iip3_dbm) |
| w10u_k0.8_replica | 20 | 0.8 | 208 | 15.4 | -0.55 | 12.41 | 10.90 | 13.56 | -0.056 | 0.474 | 1.727 | 1.15 | -1.53 (vgs_max_v) |
| w10u_k0.8_tapped | 20 | 0.8 | 208 | 15.4 | -0.67 | 7.20 | 7.69 | 11.20 | -0.141 | 0.559 | 1.655 | 1.15 | -0.11 (vgs_max_v) |
| w10u_k0.8_divider | 20 | 0.8 | 208 | 15.4 | -0.72 | 4.46 | 6.43 | 11.45 | 0.016 | 0.402 | 1.695 | 1.15 | -0.90 (vgs_max_v) |
| w10u_k0.9_replica | 20 | 0.9 | 467 | 7.71 | -0.48 | 13.94 | 12.73 | 14.92 | -0.089 | 0.507 | 1.869 | 1.35 | -4.37 (vgs_max_v) |
| w10u_k0.9_tapped | 20 | 0.9 | 467 | 7.71 | -0.58 | 10.27 | 10.34 | 13.46 | -0.174 | 0.592 | 1.796 | 1.35 | -2.92 (vgs_max_v) |
| w10u_k0.9_divider | 20 | 0.9 | 467 | 7.71 | -0.61 | 7.11 | 9.42 | 13.63 | -0.017 | 0.435 | 1.836 | 1.35 | -3.72 (vgs_max_v) |
| w20u_k0.6_replica | 40 | 0.6 | 156 | 15.4 | -0.55 | 10.09 | 8.50 | 11.07 | 0.010 | 0.400 | 1.414 | 1.68 | 1.83 (iip3_dbm) |
| w20u_k0.6_tapped | 40 | 0.6 | 156 | 15.4 | -0.73 | 2.65 | 3.96 | 7.79 | -0.075 | 0.486 | 1.353 | 1.68 | -0.12 (iip3_dbm) |
| w20u_k0.6_divider | 40 | 0.6 | 156 | 15.4 | -1.03 | -3.73 | 1.88 | 8.13 | 0.082 | 0.328 | 1.388 | 1.68 | -2.24 (iip3_dbm) |
| w20u_k0.7_replica | 40 | 0.7 | 242 | 11.6 | -0.45 | 11.89 | 10.88 | 12.67 | -0.023 | 0.433 | 1.544 | 1.97 | 2.05 (lo_est_ma) |
| w20u_k0.7_tapped | 40 | 0.7 | 242 | 11.6 | -0.59 | 6.89 | 7.55 | 11.04 | -0.108 | 0.519 | 1.488 | 1.97 | 1.30 (iip3_dbm) |
| w20u_k0.7_divider | 40 | 0.7 | 242 | 11.6 | -0.69 | 2.37 | 5.91 | 11.29 | 0.049 | 0.361 | 1.520 | 1.97 | -0.21 (iip3_dbm) |
| w20u_k0.8_replica | 40 | 0.8 | 415 | 7.71 | -0.37 | 13.06 | 12.60 | 13.62 | -0.056 | 0.466 | 1.676 | 2.29 | -0.52 (vgs_max_v) |
| w20u_k0.8_tapped | 40 | 0.8 | 415 | 7.71 | -0.48 | 10.13 | 10.40 | 13.43 | -0.141 | 0.552 | 1.621 | 2.29 | 0.57 (vgs_max_v) |
| w20u_k0.8_divider | 40 | 0.8 | 415 | 7.71 | -0.53 | 7.03 | 9.20 | 13.57 | 0.016 | 0.394 | 1.652 | 2.29 | -0.05 (vgs_max_v) |
| w20u_k0.9_replica | 40 | 0.9 | 933 | 3.86 | -0.31 | 13.81 | 13.83 | 14.18 | -0.089 | 0.499 | 1.815 | 2.69 | -3.30 (vgs_max_v) |
| w20u_k0.9_tapped | 40 | 0.9 | 933 | 3.86 | -0.40 | 12.83 | 12.65 | 15.10 | -0.174 | 0.585 | 1.757 | 2.69 | -2.15 (vgs_max_v) |
| w20u_k0.9_divider | 40 | 0.9 | 933 | 3.86 | -0.43 | 8.22 | 11.73 | 15.11 | -0.017 | 0.427 | 1.790 | 2.69 | -2.79 (vgs_max_v) |

## Gate voltage with the largest RF input

Each figure is the largest gate-to-source or gate-to-drain voltage of any of the eight switches with a +2.68 dBm tone at 2.44 GHz from the 100 ohm source, read over a whole 25 ns beat of RF and LO. The steady runs start from the settled gate levels and read the beat after 24 LO periods. The start runs hold the pulse outputs at rest, high or low, for one LO period with every gate at VB, then run the LO for 48 periods and a beat, and read the whole run. The limit is 1.65 V, taken on the worse of steady and start from the rest state of the pulse gates, which rest low (the VB network section gives the reason).

| Point | ff_cold steady | ff_cold start, rest high | ff_cold start, rest low | ff_hot steady | ff_hot start, rest high | ff_hot start, rest low |
|---|---|---|---|---|---|---|
| w5u_k0.6_replica | 1.386 | 1.357 | 1.483 | 1.282 | 1.312 | 1.388 |
| w5u_k0.6_tapped | 1.280 | 1.300 | 1.395 | 1.216 | 1.387 | 1.331 |
| w5u_k0.6_divider | 1.338 | 1.265 | 1.443 | 1.332 | 1.264 | 1.433 |
| w5u_k0.7_replica | 1.505 | 1.459 | 1.624 | 1.395 | 1.426 | 1.524 |
| w5u_k0.7_tapped | 1.395 | 1.415 | 1.535 | 1.327 | 1.501 | 1.468 |
| w5u_k0.7_divider | 1.456 | 1.354 | 1.583 | 1.447 | 1.361 | 1.570 |
| w5u_k0.8_replica | 1.624 | 1.517 | 1.767 | 1.508 | 1.532 | 1.663 |
| w5u_k0.8_tapped | 1.512 | 1.524 | 1.676 | 1.438 | 1.607 | 1.605 |
| w5u_k0.8_divider | 1.573 | 1.458 | 1.726 | 1.561 | 1.468 | 1.710 |
| w5u_k0.9_replica | 1.741 | 1.502 | 1.914 | 1.621 | 1.632 | 1.806 |
| w5u_k0.9_tapped | 1.631 | 1.625 | 1.822 | 1.549 | 1.707 | 1.745 |
| w5u_k0.9_divider | 1.688 | 1.560 | 1.873 | 1.675 | 1.568 | 1.854 |
| w10u_k0.6_replica | 1.358 | 1.301 | 1.453 | 1.254 | 1.325 | 1.358 |
| w10u_k0.6_tapped | 1.264 | 1.310 | 1.376 | 1.195 | 1.398 | 1.308 |
| w10u_k0.6_divider | 1.316 | 1.247 | 1.419 | 1.298 | 1.257 | 1.397 |
| w10u_k0.7_replica | 1.477 | 1.366 | 1.589 | 1.368 | 1.437 | 1.493 |
| w10u_k0.7_tapped | 1.380 | 1.424 | 1.516 | 1.308 | 1.511 | 1.444 |
| w10u_k0.7_divider | 1.433 | 1.362 | 1.557 | 1.414 | 1.369 | 1.531 |
| w10u_k0.8_replica | 1.595 | 1.408 | 1.727 | 1.482 | 1.542 | 1.629 |
| w10u_k0.8_tapped | 1.495 | 1.531 | 1.655 | 1.419 | 1.616 | 1.580 |
| w10u_k0.8_divider | 1.550 | 1.469 | 1.695 | 1.528 | 1.474 | 1.666 |
| w10u_k0.9_replica | 1.710 | 1.509 | 1.869 | 1.592 | 1.641 | 1.767 |
| w10u_k0.9_tapped | 1.611 | 1.632 | 1.796 | 1.528 | 1.714 | 1.717 |
| w10u_k0.9_divider | 1.664 | 1.569 | 1.836 | 1.640 | 1.572 | 1.805 |
| w20u_k0.6_replica | 1.327 | 1.202 | 1.414 | 1.223 | 1.327 | 1.323 |
| w20u_k0.6_tapped | 1.243 | 1.316 | 1.353 | 1.171 | 1.405 | 1.282 |
| w20u_k0.6_divider | 1.290 | 1.253 | 1.388 | 1.262 | 1.251 | 1.353 |
| w20u_k0.7_replica | 1.445 | 1.296 | 1.544 | 1.337 | 1.437 | 1.452 |
| w20u_k0.7_tapped | 1.358 | 1.429 | 1.488 | 1.283 | 1.516 | 1.414 |
| w20u_k0.7_divider | 1.406 | 1.365 | 1.520 | 1.377 | 1.361 | 1.481 |
| w20u_k0.8_replica | 1.561 | 1.401 | 1.676 | 1.448 | 1.540 | 1.582 |
| w20u_k0.8_tapped | 1.470 | 1.534 | 1.621 | 1.392 | 1.619 | 1.544 |
| w20u_k0.8_divider | 1.521 | 1.470 | 1.652 | 1.489 | 1.463 | 1.611 |
| w20u_k0.9_replica | 1.673 | 1.499 | 1.815 | 1.556 | 1.637 | 1.717 |
| w20u_k0.9_tapped | 1.582 | 1.633 | 1.757 | 1.497 | 1.716 | 1.676 |
| w20u_k0.9_divider | 1.632 | 1.568 | 1.790 | 1.599 | 1.560 | 1.747 |

## Gate load of the LO path

Each pulse gate drives its coupling cap in series with the gates of two switches, and the bias resistors draw 0.75 k^2 VDD / Rb from the four phases together. The gate load current is f VDD times the four series loads plus that term, at 2.4 GHz and 1.32 V with the gate charge at tt. The LO estimate takes the switched part 2.1 times, for the stage inputs, drains and pulse gates of the LO path (design review of the plan, finding R11), against the 3 mA of lo_supply_current. The simulated figure is the charge that the four ideal pulse sources deliver on their rising side in the steady ff_cold run, as a mean current.

| Point | Gate charge per phase (fF) | Series load per phase (fF) | Gate load current (mA) | Simulated at ff_cold (mA) | LO estimate (mA) |
|---|---|---|---|---|---|
| w5u_k0.6_replica | 26.1 | 15.7 | 0.204 | 0.221 | 0.42 |
| w5u_k0.6_tapped | 26.1 | 15.7 | 0.204 | 0.214 | 0.42 |
| w5u_k0.6_divider | 26.1 | 15.7 | 0.204 | 0.217 | 0.42 |
| w5u_k0.7_replica | 26.1 | 18.3 | 0.242 | 0.260 | 0.50 |
| w5u_k0.7_tapped | 26.1 | 18.3 | 0.242 | 0.251 | 0.50 |
| w5u_k0.7_divider | 26.1 | 18.3 | 0.242 | 0.256 | 0.50 |
| w5u_k0.8_replica | 26.1 | 20.9 | 0.286 | 0.304 | 0.58 |
| w5u_k0.8_tapped | 26.1 | 20.9 | 0.286 | 0.293 | 0.58 |
| w5u_k0.8_divider | 26.1 | 20.9 | 0.286 | 0.299 | 0.58 |
| w5u_k0.9_replica | 26.1 | 23.5 | 0.350 | 0.367 | 0.68 |
| w5u_k0.9_tapped | 26.1 | 23.5 | 0.350 | 0.353 | 0.68 |
| w5u_k0.9_divider | 26.1 | 23.5 | 0.350 | 0.360 | 0.68 |
| w10u_k0.6_replica | 51.9 | 31.1 | 0.406 | 0.443 | 0.84 |
| w10u_k0.6_tapped | 51.9 | 31.1 | 0.406 | 0.428 | 0.84 |
| w10u_k0.6_divider | 51.9 | 31.1 | 0.406 | 0.436 | 0.84 |
| w10u_k0.7_replica | 51.9 | 36.3 | 0.481 | 0.521 | 0.99 |
| w10u_k0.7_tapped | 51.9 | 36.3 | 0.481 | 0.502 | 0.99 |
| w10u_k0.7_divider | 51.9 | 36.3 | 0.481 | 0.512 | 0.99 |
| w10u_k0.8_replica | 51.9 | 41.5 | 0.567 | 0.607 | 1.15 |
| w10u_k0.8_tapped | 51.9 | 41.5 | 0.567 | 0.583 | 1.15 |
| w10u_k0.8_divider | 51.9 | 41.5 | 0.567 | 0.596 | 1.15 |
| w10u_k0.9_replica | 51.9 | 46.7 | 0.696 | 0.732 | 1.35 |
| w10u_k0.9_tapped | 51.9 | 46.7 | 0.696 | 0.702 | 1.35 |
| w10u_k0.9_divider | 51.9 | 46.7 | 0.696 | 0.717 | 1.35 |
| w20u_k0.6_replica | 103.7 | 62.2 | 0.812 | 0.891 | 1.68 |
| w20u_k0.6_tapped | 103.7 | 62.2 | 0.812 | 0.861 | 1.68 |
| w20u_k0.6_divider | 103.7 | 62.2 | 0.812 | 0.877 | 1.68 |
| w20u_k0.7_replica | 103.7 | 72.6 | 0.962 | 1.048 | 1.97 |
| w20u_k0.7_tapped | 103.7 | 72.6 | 0.962 | 1.008 | 1.97 |
| w20u_k0.7_divider | 103.7 | 72.6 | 0.962 | 1.029 | 1.97 |
| w20u_k0.8_replica | 103.7 | 83.0 | 1.133 | 1.222 | 2.29 |
| w20u_k0.8_tapped | 103.7 | 83.0 | 1.133 | 1.170 | 2.29 |
| w20u_k0.8_divider | 103.7 | 83.0 | 1.133 | 1.196 | 2.29 |
| w20u_k0.9_replica | 103.7 | 93.3 | 1.391 | 1.467 | 2.69 |
| w20u_k0.9_tapped | 103.7 | 93.3 | 1.391 | 1.403 | 2.69 |
| w20u_k0.9_divider | 103.7 | 93.3 | 1.391 | 1.435 | 2.69 |

## Gain that the on-resistance predicts

Ideal switches of the chosen point's on-resistance at tt (65.30 ohm), with its coupling caps, bias resistors and VB at tt, give -0.370 dB on I and -0.370 dB on Q through the gain bench's source, load and window, from the direct integration of benches/study/ideal_exact.tcl. The study core reads -0.455 dB at tt, the lower of I and Q, so the switches lose 0.09 dB beyond their on-resistance at schematic level.

## Cross-checks

The off-state VGS of the sweep comes from the formula VB - 0.25 k VDD - VCM. At the chosen point it is -0.023 V at ff_hot, and the lowest gate voltage of the steady ff_hot run, less VCM, is -0.038 V, which also holds the RF tone's pull on the gates and the corner's own gate charge.

The gate load current of the chosen point is 0.481 mA from the formula above and 0.521 mA from the pulse sources of the steady ff_cold run, 7.6% apart. The formula takes the gate charge at tt.

## LO path

Four equal inverter chains buffer the four 50% inputs, and four equal pulse gates form the 25% phases from them, each from the two 50% phases that bound its pulse. Each pulse gate takes the input whose edge starts its pulse on the device next to its output (the top of a NAND2's nmos stack, the bottom of a NOR2's pmos stack) and the input that ends it on the device below, so that all four phases see the same stack. The start input's pull-up in a NAND2 (pull-down in a NOR2) only holds the output, because the end input has already turned the output over by the time the start input leaves, so it is drawn at the small hold width and loads its chain less. The number of chain stages sets the state in which the four pulse outputs rest while all four inputs are low, and every candidate rests low, the state that the VB network section chooses: two stages before a NAND2 and inverter, three before a NOR2. Each chain ends in the same last stage as the three-stage chain of the earlier LO step, which rested high.

| Phase | Pulse | Input that starts it | Input that ends it |
|---|---|---|---|
| lo_p0 | LOI and not LOQ | LOI rising | LOQ rising |
| lo_p1 | LOI and LOQ | LOQ rising | LOI falling |
| lo_p2 | not LOI and LOQ | LOI falling | LOQ falling |
| lo_p3 | not LOI and not LOQ | LOQ falling | LOI rising |

Every device is written as one instance a finger of at most 1.0 um, each with its share of the diffusion areas and perimeters of the whole device. The extracted layout has one device a finger, and the kit's mismatch model draws once a device, with a length spread of 2 nm that does not shrink with the device's width, so a multi-finger instance would overstate the phase spread. Each pulse output drives a route of 15 fF and its coupling cap in series with the two switch gates of its quad. The runs settle for 12 LO periods from the settled gate and VB levels and read the next 10 at a fixed step of 1/200 of the LO period.

### Candidates

| Candidate | Logic | Chain stages | First stage n/p (um) | Taper | Chain p/n | Pulse gate n/p (um) | Hold (um) | Inverter n/p (um) | Largest input capacitance (fF) |
|---|---|---|---|---|---|---|---|---|---|
| nor2 | nor2 | 3 | 1.0/2 | 3.26 | 2 | 4/16 | 1 | none | 6.29 |
| nand_small | nand2_inv | 2 | 1.5/3 | 1.99 | 2 | 4.5/4.5 | 1 | 6/9 | 9.49 |
| nand_mid | nand2_inv | 2 | 1.5/3 | 2.5 | 2 | 5/5 | 1 | 7/10.5 | 9.48 |
| nand_medium | nand2_inv | 2 | 1.5/3 | 2.99 | 2 | 6/6 | 1 | 8/12 | 9.47 |
| nand_large | nand2_inv | 2 | 1.5/3 | 4 | 2 | 8/8 | 1 | 11/16 | 9.46 |

The input capacitance is the charge that each 50% source delivers on its rising side over a period, over VDD, largest over the corners and points. Each candidate must stay within 10.0 fF, so that the ideal sources do not stand in for a drive that the chip will not have.

### Every combination at the corners

The duty is that of every phase by its mean and by its mid-supply crossings over the seven corners at 1.2 V. The phase error is taken at every corner at its own supply, and the supply current is the largest over all eleven runs, the VB feed included. The pulse peak is the lowest of the four phases at 1.08 V, where the gain and two-tone rows of ss_cold and ss_hot run. The least margin counts the ideal-pulse gain, IIP3, gate voltage and threshold margin of the point with these figures.

| Point | Candidate | Duty, lowest (%) | Duty, highest (%) | Phase error, largest (deg) | Supply current, largest (mA) | Pulse peak ss_cold (V) | Pulse peak ss_hot (V) | Least margin |
|---|---|---|---|---|---|---|---|---|
| w10u_k0.7_replica | nor2 | 26.4 | 29.9 | 0.04 | 3.72 | 0.92 | 0.90 | -1.43 (idd_ma) |
| w10u_k0.7_replica | nand_small | 23.8 | 27.5 | 0.04 | 2.27 | 0.75 | 0.73 | 1.21 (vgs_max_v) |
| w10u_k0.7_replica | nand_mid | 24.4 | 28.4 | 0.04 | 2.51 | 0.79 | 0.76 | 0.98 (idd_ma) |
| w10u_k0.7_replica | nand_medium | 25.2 | 29.1 | 0.04 | 2.82 | 0.87 | 0.83 | 0.37 (idd_ma) |
| w10u_k0.7_replica | nand_large | 24.6 | 30.0 | 0.03 | 3.53 | 0.87 | 0.83 | -1.06 (idd_ma) |
| w20u_k0.6_replica | nor2 | 24.3 | 29.3 | 0.05 | 3.99 | 0.74 | 0.75 | -1.98 (idd_ma) |
| w20u_k0.6_replica | nand_small | 20.8 | 25.8 | 0.04 | 2.59 | 0.60 | 0.59 | 0.53 (duty_margin) |
| w20u_k0.6_replica | nand_mid | 21.9 | 27.2 | 0.04 | 2.84 | 0.65 | 0.62 | 0.33 (idd_ma) |
| w20u_k0.6_replica | nand_medium | 23.5 | 28.3 | 0.04 | 3.14 | 0.72 | 0.69 | -0.28 (idd_ma) |
| w20u_k0.6_replica | nand_large | 24.1 | 29.4 | 0.03 | 3.84 | 0.74 | 0.70 | -1.67 (idd_ma) |
| w20u_k0.7_replica | nor2 | 23.2 | 28.8 | 0.06 | 4.09 | 0.69 | 0.70 | -2.18 (idd_ma) |
| w20u_k0.7_replica | nand_small | 19.8 | 25.5 | 0.04 | 2.72 | 0.56 | 0.55 | -0.14 (duty_margin) |
| w20u_k0.7_replica | nand_mid | 20.9 | 26.7 | 0.04 | 2.98 | 0.61 | 0.58 | 0.04 (idd_ma) |
| w20u_k0.7_replica | nand_medium | 22.6 | 28.0 | 0.04 | 3.29 | 0.67 | 0.65 | -0.58 (idd_ma) |
| w20u_k0.7_replica | nand_large | 23.5 | 29.3 | 0.03 | 3.98 | 0.69 | 0.66 | -1.96 (idd_ma) |
| w20u_k0.7_tapped | nor2 | 23.6 | 28.7 | 0.07 | 4.07 | 0.73 | 0.72 | -2.14 (idd_ma) |
| w20u_k0.7_tapped | nand_small | 20.1 | 25.7 | 0.05 | 2.68 | 0.59 | 0.56 | 0.04 (duty_margin) |
| w20u_k0.7_tapped | nand_mid | 21.2 | 26.8 | 0.05 | 2.93 | 0.64 | 0.60 | 0.13 (idd_ma) |
| w20u_k0.7_tapped | nand_medium | 22.9 | 28.0 | 0.05 | 3.24 | 0.71 | 0.66 | -0.49 (idd_ma) |
| w20u_k0.7_tapped | nand_large | 23.6 | 29.3 | 0.04 | 3.95 | 0.73 | 0.68 | -1.90 (idd_ma) |

### Screened combinations

The 4 combinations with the greatest least margin above run 40 mismatch samples at tt (the kit's mos_tt_mismatch section, seeds 1 to 40, one run each, settled for 8 LO periods), and the gain and two-tone benches with the LO path in place of the ideal pulses at tt, ss_cold, ss_hot. The chain delay is that of the chain on LOIN from its input to its output at mid-supply.

| Point | Candidate | Phase error, mean (deg) | Phase error, sigma (deg) | Mean plus 3 sigma (deg) | Chain delay sigma, rise/fall (ps) | Gain through the LO path (dB) | IIP3 through the LO path (dBm) | IIP3 with ideal pulses (dBm) |
|---|---|---|---|---|---|---|---|---|
| w10u_k0.7_replica | nand_small | +0.021 | 0.572 | 1.738 | 0.92/0.65 | -0.57/-0.88/-1.37 | 9.55/0.38/-2.12 | 11.72/10.44/8.62 |
| w10u_k0.7_replica | nand_mid | -0.083 | 0.737 | 2.295 | 0.84/0.83 | -0.57/-0.81/-1.20 | 9.73/1.67/-1.16 | 11.72/10.44/8.62 |
| w20u_k0.6_replica | nand_small | +0.007 | 0.566 | 1.705 | 0.92/0.65 | -0.58/-1.13/-2.24 | 7.45/-4.65/-6.46 | 11.07/10.09/8.50 |
| w10u_k0.7_replica | nand_medium | -0.262 | 0.659 | 2.239 | 1.00/0.69 | -0.58/-0.73/-0.99 | 9.91/3.66/0.65 | 11.72/10.44/8.62 |

Gain and IIP3 are given at tt, ss_cold, ss_hot in that order, each the lower of I and Q.

### The chosen LO path at each corner

| Run | Supply (V) | Duty by mean, p0 to p3 (%) | Duty by crossings, p0 to p3 (%) | Peak, lowest (V) | Phase error (deg) | Supply current (mA) |
|---|---|---|---|---|---|---|
| tt | 1.2 | 27.1/27.1/27.1/27.1 | 27.7/27.7/27.7/27.7 | 1.24 | -0.038 | 2.422 |
| ss_cold | 1.08 | 20.4/20.4/20.4/20.5 | 23.3/23.3/23.3/23.4 | 0.87 | +0.001 | 1.843 |
| ss_cold | 1.2 | 27.3/27.3/27.3/27.3 | 28.1/28.1/28.1/28.1 | 1.25 | -0.022 | 2.348 |
| ss_hot | 1.08 | 18.8/18.8/18.8/18.8 | 21.1/21.0/21.1/21.1 | 0.83 | -0.001 | 1.787 |
| ss_hot | 1.2 | 25.4/25.4/25.4/25.5 | 26.5/26.5/26.5/26.5 | 1.19 | -0.025 | 2.265 |
| ff_cold | 1.32 | 26.2/26.2/26.2/26.2 | 26.6/26.6/26.6/26.6 | 1.37 | -0.009 | 2.809 |
| ff_cold | 1.2 | 26.2/26.2/26.2/26.2 | 26.6/26.6/26.6/26.6 | 1.25 | -0.021 | 2.528 |
| ff_hot | 1.32 | 25.6/25.6/25.6/25.6 | 26.0/26.0/26.0/26.0 | 1.36 | -0.020 | 2.816 |
| ff_hot | 1.2 | 25.3/25.3/25.3/25.3 | 25.7/25.7/25.7/25.7 | 1.23 | -0.031 | 2.512 |
| sf | 1.2 | 25.2/25.2/25.2/25.2 | 25.7/25.7/25.7/25.7 | 1.25 | -0.036 | 2.393 |
| fs | 1.2 | 28.4/28.4/28.4/28.4 | 29.1/29.1/29.1/29.1 | 1.24 | -0.037 | 2.442 |

### What the chosen combination misses

The chosen combination keeps less than its margin on iip3_dbm, duty_margin, idd_ma, phase_3sigma.

IIP3 through the LO path falls furthest at ss_cold and ss_hot, where the supply is 1.08 V and no candidate under 3 mA brings its pulses near VDD (the pulse peak columns above). The leading edge of each pulse runs through the NAND2's series nmos and the inverter's pmos, and the slow corners shorten it most. The next lever is a stronger leading edge at equal charge, the NAND2 skewed towards its nmos stack and the inverter towards its pmos with the duty centred again in the chain, before the switch width or k is raised.

The duty moves with the balance of the pulse's leading and trailing edges, and the next lever is the chain's pmos to nmos ratio.

The LO path's own switched charge is about three times that of the coupled gates (the part table below), so the current is set by the chains, pulse gates and inverters, and the next lever is their charge at equal edge rate.

The phase spread under mismatch comes mostly from the chains' first stage (the spread table below), which is held at the 10 fF input bound, and with the gates resting low the chains already have the fewest stages that give the pulse gates their inputs. The next lever is a larger first stage, with a larger input capacitance than the 10 fF bound allows for the LO inputs.

### Cross-checks of the LO path

At tt the two duty measures of the chosen LO path lie at most 0.60 points apart on any phase, within the one point that the cross-check allows. The mean counts the slow edges and the pulse top under VDD, which the crossings do not.

The supply current of the chosen combination at ff_cold is 2.809 mA in the lo deck and 2.515 mA from f VDD times the switched capacitance of every node, with the bias and VB feed currents (sizing/lo_charge.tcl), -10.5% apart against the 25% of the cross-check. Each device's gate and junction charge comes from one finger of it in the kit's model at the corner, the load from the coupling cap in series with the switch gates and the 15 fF route. The estimate leaves out the current that flows through both halves of a stage while it switches, which the lo deck holds. The first stage inputs (37.7 fF for the four) are charged by the LO sources and are not in either figure.

| Part | Estimate (mA) |
|---|---|
| chains, stage outputs and inputs after the first | 0.510 |
| pulse gates, inputs and inner nodes | 0.626 |
| inverters after the NAND2 | 0.704 |
| route and coupled switch gates | 0.651 |
| gate bias resistors, 0.75 k^2 VDD / Rb | 0.021 |
| VB feed | 0.004 |
| total | 2.515 |

The delay spread of the chain on LOIN over the 40 mismatch samples is 1.004 ps on its rising output and 0.691 ps on its falling one. From the kit's threshold spread alone (delvto_mm over the square root of each finger's area, fingers averaged by width) times each stage's delay sensitivity to the threshold of the device that drives the edge, found by shifting that device's gate by 10 mV each way (sizing/lo_spread.tcl), it is 0.920 and 0.514 ps, so the samples read 1.09 and 1.35 times the threshold figure, within the factor of 2 of the cross-check. The samples also hold the kit's mobility, width and length spreads, which the threshold figure leaves out.

| Stage | Threshold sigma, nmos/pmos (mV) | Rise, sensitivity to the driving device (ps/mV) | Fall, sensitivity to the driving device (ps/mV) |
|---|---|---|---|
| 1 | 8.83/3.52 | 0.1033 (nmos) | 0.0936 (pmos) |
| 2 | 5.10/2.03 | 0.0595 (pmos) | 0.0772 (nmos) |

## DC-block capacitor

The DC-block cap Cdc in series with each RF input was swept at w10u_k0.7_replica, with the 3.75 ohm series resistance of its array at every value, through the gain and two-tone benches at tt, ss_cold and ss_hot and the gate-stress bench at ff_cold and ff_hot (steady for 24 LO periods, and from a start at a low rest for 48). Zin is the differential input impedance at the switches' side of the DC block at 2.44 GHz, from the fourier of the gain run at tt, and the hand loss is 20 log10 |H(5 pF) / H(Cdc)| with H = Zin / (Zin + 2 (Rdc + 1 / (j w Cdc))), the share of the RF pin voltage, to which the gain bench refers its gain, each value with its own Zin. The gain is the lower of I and Q, the IIP3 the lower of I and Q from the worse IM3 product, and the largest gate voltage the worst of the steady and start runs at both corners. The simulated loss is the drop of the tt gain from its value at 5 pF.

| Cdc (pF) | Gain tt (dB) | Gain ss_cold (dB) | Gain ss_hot (dB) | IIP3 tt (dBm) | IIP3 ss_cold (dBm) | IIP3 ss_hot (dBm) | Largest gate voltage (V) | \|Zin\| tt (ohm) | Zin angle tt (deg) | Simulated loss (dB) | Hand loss (dB) | Difference (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | -1.74 | -1.77 | -1.91 | 11.65 | 10.63 | 9.38 | 1.519 | 1044.6 | -46.4 | 1.29 | 1.36 | +0.07 |
| 1 | -1.06 | -1.08 | -1.23 | 11.62 | 10.47 | 8.88 | 1.551 | 1018.2 | -46.5 | 0.61 | 0.63 | +0.02 |
| 1.5 | -0.82 | -0.84 | -0.99 | 11.63 | 10.44 | 8.71 | 1.571 | 1009.7 | -46.7 | 0.36 | 0.37 | +0.01 |
| 2 | -0.69 | -0.71 | -0.87 | 11.65 | 10.43 | 8.65 | 1.580 | 1005.4 | -46.8 | 0.23 | 0.24 | +0.01 |
| 3 | -0.56 | -0.58 | -0.74 | 11.70 | 10.42 | 8.61 | 1.586 | 1000.8 | -46.9 | 0.11 | 0.11 | +0.00 |
| 5 | -0.46 | -0.48 | -0.64 | 11.72 | 10.44 | 8.62 | 1.589 | 996.5 | -46.9 | 0.00 | 0.00 | +0.00 |

The lowest gate voltage of the steady ff_hot run less VCM lies between -0.041 and -0.038 V over the values, so the off state does not depend on Cdc and the threshold margin is that of the point.

The hand loss agrees with the simulated loss within 0.3 dB at every value.

The chosen Cdc is 1.5 pF, the smallest value whose gain stays within 0.5 dB of its value at 5 pF at every bench corner (at most 0.36 dB below) while the gain, IIP3 and gate voltage keep the margins of the sweep's limits. At 1 pF the gain drops 0.61 dB at ss_cold.

## VB at LO start

VB is left free at LO start. While the LO inputs are low the pulse outputs rest, all high or all low, and the gates sit at VB. Once the LO runs, each pulse output averages VDD/4. With a high rest the four coupling caps then draw about 3 Cc VDD out of VB, which the feed refills slowly, and with a low rest they push about Cc VDD into VB, which the diode takes back. The deck sizing/start.sp starts the study core from its operating point at rest, with no initial condition, and runs ideal 25% pulses for 1440 LO periods (600 ns) at 50 steps a period after one period at rest, with no RF input.

The settled VB is the mean of the per-period means of VB over the last 48 LO periods, and the recovery time runs from the start to the end of the last period whose mean lies more than 10 mV from it. A run whose last 48 period means spread more than 10 mV about their mean, or whose settled VB lies more than 10 mV from its rest VB, has not recovered and fails. A network must keep VB at or above VCM + 0.1 V (0.70 V) after the start and recover within 500 ns at ss_cold, ff_cold, ff_hot.

Each variant scales the replica's feed by s, a feed bar of length 200/s um and a diode s times 100 um wide in s times 20 fingers, which keeps VB, and decouples VB with Cvb. Cvb is either a MIM array, an ideal cap in the study core, or an sg13_lv_nmos with its gate on VB and drain, source and body on VSS, 4 um long in fingers of at most 5 um, whose width gives Cvb at tt with the gate at tt's VB. The MOS cap's gate capacitance and gate current follow, per um of width, from the kit's model on a 10 um reference in 2 fingers at each corner's VB (1 MHz).

| Corner | VB (V) | Gate capacitance (fF/um) | Gate current (nA/um) |
|---|---|---|---|
| tt | 0.928 | 49.66 | 0.394 |
| ss_cold | 1.014 | 48.89 | 0.098 |
| ff_cold | 0.947 | 52.35 | 0.962 |
| ff_hot | 0.808 | 50.01 | 1.415 |

The sweep takes Cvb from 0.25 pF to 6 pF and s from 1 to 4. Of its 72 variants 33 ran at every corner, 99 runs, and 39 were left out where the outcome follows from the physics.

With a high rest the hand dip 3 Cc VDD / (Cvb + 4 (Cc + Cg)) exceeds twice the room between the rest VB and 0.70 V at some corner for every Cvb up to 1 pF. The simulated dip of the runs lies between 0.51 (mim s4 1p at ff_hot) and 0.99 of the hand figure, because the feed refills VB during the fall, the more so the larger s. A variant left out would hold only with a dip under 0.38 of its hand figure (Cvb 1 pF at ff_hot), below every run, so none of these 16 variants can hold the lowest VB. Among them only the hand-dip check's variant runs, and the MIM cap of 1 pF at s 4, the nearest case to holding.

With a low rest the start pushes VB up, so the lowest VB is the rest VB less the LO ripple, and a larger cap only slows the diode's pull-down and adds area. The two smallest caps therefore run at every scale and form, and the largest with the MIM cap at s 1 for the slowest pull-down, which leaves out 23 variants.

| Rest | Cap | s | Cvb (pF) | Lowest VB, ss_cold, ff_cold, ff_hot (V) | Recovery, ss_cold, ff_cold, ff_hot (ns) | Area (um2) | Holds |
|---|---|---|---|---|---|---|---|
| high | MIM | 1 | 1 | 0.800 / 0.707 / 0.574 | 299 / 98 / 86 | 2717 | no |
| high | MIM | 1 | 2 | 0.877 / 0.794 / 0.659 | 361 / 111 / 99 | 4050 | no |
| high | MIM | 1 | 4 | 0.934 / 0.858 / 0.721 | 396 / 127 / 117 | 6717 | yes |
| high | MIM | 1 | 6 | 0.957 / 0.884 / 0.746 | 380 / 137 / 130 | 9383 | yes |
| high | MIM | 2 | 2 | 0.886 / 0.814 / 0.681 | 187 / 57 / 51 | 4033 | no |
| high | MIM | 2 | 4 | 0.938 / 0.868 / 0.731 | 229 / 65 / 60 | 6700 | yes |
| high | MIM | 2 | 6 | 0.959 / 0.890 / 0.752 | 250 / 70 / 67 | 9366 | yes |
| high | MIM | 4 | 1 | 0.847 / 0.792 / 0.664 | 81 / 27 / 24 | 3359 | no |
| high | MIM | 4 | 2 | 0.901 / 0.843 / 0.710 | 97 / 30 / 27 | 4693 | yes |
| high | MIM | 4 | 4 | 0.944 / 0.882 / 0.745 | 117 / 34 / 32 | 7359 | yes |
| high | MIM | 4 | 6 | 0.963 / 0.899 / 0.761 | 130 / 37 / 35 | 10026 | yes |
| high | MOS | 1 | 2 | 0.874 / 0.799 / 0.658 | 360 / 112 / 99 | 2762 | no |
| high | MOS | 1 | 4 | 0.932 / 0.861 / 0.720 | 397 / 129 / 118 | 4087 | yes |
| high | MOS | 1 | 6 | 0.956 / 0.885 / 0.744 | 382 / 141 / 132 | 5413 | yes |
| high | MOS | 2 | 2 | 0.884 / 0.818 / 0.680 | 186 / 57 / 51 | 2745 | no |
| high | MOS | 2 | 4 | 0.936 / 0.870 / 0.731 | 228 / 65 / 60 | 4070 | yes |
| high | MOS | 2 | 6 | 0.958 / 0.892 / 0.751 | 250 / 71 / 67 | 5397 | yes |
| high | MOS | 4 | 2 | 0.899 / 0.846 / 0.710 | 97 / 30 / 27 | 3405 | yes |
| high | MOS | 4 | 4 | 0.943 / 0.884 / 0.745 | 117 / 34 / 32 | 4730 | yes |
| high | MOS | 4 | 6 | 0.962 / 0.900 / 0.761 | 129 / 37 / 35 | 6056 | yes |
| low | MIM | 1 | 0.25 | 1.014 / 0.947 / 0.808 | 46 / 17 / 19 | 1717 | yes |
| low | MIM | 1 | 0.5 | 1.014 / 0.947 / 0.808 | 53 / 18 / 20 | 2050 | yes |
| low | MIM | 1 | 6 | 1.014 / 0.947 / 0.808 | 88 / 30 / 35 | 9383 | yes |
| low | MIM | 2 | 0.25 | 1.014 / 0.947 / 0.808 | 28 / 11 / 13 | 1700 | yes |
| low | MIM | 2 | 0.5 | 1.014 / 0.947 / 0.808 | 31 / 12 / 13 | 2033 | yes |
| low | MIM | 4 | 0.25 | 1.014 / 0.947 / 0.808 | 18 / 7 / 8 | 2359 | yes |
| low | MIM | 4 | 0.5 | 1.014 / 0.947 / 0.808 | 20 / 8 / 8 | 2693 | yes |
| low | MOS | 1 | 0.25 | 1.014 / 0.947 / 0.808 | 46 / 17 / 19 | 1586 | yes |
| low | MOS | 1 | 0.5 | 1.014 / 0.947 / 0.808 | 53 / 18 / 20 | 1744 | yes |
| low | MOS | 2 | 0.25 | 1.014 / 0.947 / 0.808 | 28 / 11 / 13 | 1569 | yes |
| low | MOS | 2 | 0.5 | 1.014 / 0.947 / 0.808 | 31 / 12 / 13 | 1727 | yes |
| low | MOS | 4 | 0.25 | 1.014 / 0.947 / 0.808 | 18 / 7 / 8 | 2229 | yes |
| low | MOS | 4 | 0.5 | 1.014 / 0.947 / 0.808 | 20 / 8 / 8 | 2387 | yes |

The area of each variant is an estimate for each part from cells drawn earlier, since the variants themselves are not drawn.

| Part | Basis |
|---|---|
| feed | rppd bar width times its length plus two heads of 1.51 um, times 9.24 for the dummy bars and spacing, both from rppd_array_vb as drawn at the earlier sizes (4.62 by 203.02 um for a 0.5 by 200 um bar) |
| diode | 4.45 um2 per um of gate width, from switch_quad_w20 (23.16 by 7.69 um for 40 um of switch gate width) |
| MIM Cvb | 2 times the plate area at 1.5 fF/um2 |
| MOS Cvb | fingers at a pitch of the gate length plus 0.38 um of contacted diffusion, each as wide as its gate plus two 0.18 um end caps, times 7 for the dummy fingers, Metal2 tracks and substrate tap of the switch quad that draws it (switch_quad_vb, 203.3 um2 for 29.0 um2 of gate pitch) |

### Chosen VB network of each rest state

The choice of each rest state is the variant of least area whose start holds both bounds at every corner. The LO path's pulse gates rest low (sizing::rest).

| Rest | Variant | Feed (um2) | Diode (um2) | Cvb (um2) | Area (um2) |
|---|---|---|---|---|---|
| high | mos s4 2p | 245 | 1781 | 1379 | 3405 |
| low | mos s2 0.25p | 476 | 891 | 203 | 1569 |

| Rest | Corner | VB at rest (V) | Lowest VB (V) | Highest VB (V) | Settled VB (V) | Recovery (ns) | Recovery to rest VB (ns) | Feed current (uA) |
|---|---|---|---|---|---|---|---|---|
| high | ss_cold | 1.014 | 0.899 | 1.014 | 1.014 | 96.7 | 96.7 | 2.38 |
| high | ff_cold | 0.947 | 0.846 | 0.947 | 0.947 | 30.0 | 30.0 | 16.37 |
| high | ff_hot | 0.808 | 0.710 | 0.808 | 0.808 | 27.1 | 27.1 | 21.83 |
| low | ss_cold | 1.014 | 1.014 | 1.071 | 1.014 | 27.9 | 28.3 | 1.19 |
| low | ff_cold | 0.947 | 0.947 | 0.984 | 0.947 | 11.3 | 11.3 | 8.21 |
| low | ff_hot | 0.808 | 0.808 | 0.852 | 0.808 | 12.5 | 12.5 | 10.94 |

With a high rest the next smallest network that holds is mos s2 4p at 4070 um2. The MOS cap of mos s4 2p is 40.32 um wide and draws at most 57.1 nA of gate current (ff_hot), 0.3% of the feed current there.

With a low rest the next smallest network that holds is mos s1 0.25p at 1586 um2. The MOS cap of mos s2 0.25p is 5.04 um wide and draws at most 7.1 nA of gate current (ff_hot), 0.1% of the feed current there.

With ideal pulses only the VB network draws from VDD, so the feed current is the mean VDD current over the last 48 periods. The recovery to the rest VB counts the periods whose mean lies more than 10 mV from the rest VB instead of the settled one, and it is the longer of the two where VB still creeps back at the end of the run.

### Cross-check of the dip

With a high rest the hand dip of VB is 3 Cc VDD / (Cvb + 4 (Cc + Cg)), with Cc = 121.1 fF and Cg = 51.9 fF, the gate charge of the two switches on a gate net at tt. For mim s1 1p at ff_cold it is 0.283 V against a simulated dip (rest VB less lowest VB) of 0.240 V, within the 25% of the cross-check. The feed already refills VB during the fall, which the hand figure leaves out, so the hand figure lies above the simulated one. Every run with a high rest at ff_cold:

| Variant | Dip (V) | Hand dip (V) | Hand over simulated |
|---|---|---|---|
| mim s1 1p | 0.240 | 0.283 | 1.18 |
| mim s1 2p | 0.153 | 0.178 | 1.17 |
| mim s1 4p | 0.089 | 0.102 | 1.14 |
| mim s1 6p | 0.064 | 0.072 | 1.13 |
| mim s2 2p | 0.133 | 0.178 | 1.34 |
| mim s2 4p | 0.079 | 0.102 | 1.29 |
| mim s2 6p | 0.057 | 0.072 | 1.25 |
| mim s4 1p | 0.155 | 0.283 | 1.83 |
| mim s4 2p | 0.104 | 0.178 | 1.71 |
| mim s4 4p | 0.065 | 0.102 | 1.57 |
| mim s4 6p | 0.048 | 0.072 | 1.49 |
| mos s1 2p | 0.148 | 0.178 | 1.20 |
| mos s1 4p | 0.086 | 0.102 | 1.19 |
| mos s1 6p | 0.061 | 0.072 | 1.17 |
| mos s2 2p | 0.129 | 0.178 | 1.38 |
| mos s2 4p | 0.077 | 0.102 | 1.33 |
| mos s2 6p | 0.055 | 0.072 | 1.30 |
| mos s4 2p | 0.101 | 0.178 | 1.76 |
| mos s4 4p | 0.063 | 0.102 | 1.62 |
| mos s4 6p | 0.047 | 0.072 | 1.54 |

### Gate voltage from LO start with the chosen network

The gate-stress bench (sizing/stress.sp) runs again with the chosen network in the study core, with the +2.68 dBm tone, steady and from LO start at the network's own rest, as in the sweep of the switch point. The limit is 1.65 V.

| Rest | Variant | Corner | Steady (V) | From LO start (V) | Gate peak from start (V) | Gate low from start (V) | Mean VB from start (V) |
|---|---|---|---|---|---|---|---|
| high | mos s4 2p | ff_cold | 1.477 | 1.464 | 1.646 | -0.069 | 0.908 |
| high | mos s4 2p | ff_hot | 1.368 | 1.437 | 1.522 | -0.213 | 0.774 |
| low | mos s2 0.25p | ff_cold | 1.477 | 1.589 | 1.823 | 0.705 | 0.954 |
| low | mos s2 0.25p | ff_hot | 1.369 | 1.494 | 1.700 | 0.563 | 0.817 |

The largest is 1.589 V (low rest, ff_cold, from LO start), 61 mV under the limit, against the 50 mV that the chosen point keeps.

## Rest state of the pulse gates

Of the two rest states, the one chosen has a VB network that holds both bounds on LO start and keeps the gate voltage from start at or under 1.60 V, 1.65 V less the 0.05 V kept, and of those the smaller area.

| Rest | VB network | Area (um2) | Largest gate voltage, steady and from start (V) | Holds |
|---|---|---|---|---|
| high | mos s4 2p | 3405 | 1.477 | yes |
| low | mos s2 0.25p | 1569 | 1.589 | yes |

The pulse gates rest low, because its network takes 1569 um2 against 3405 um2 for a high rest. The core's sizes carry the low rest's network, mos s2 0.25p, and the DC-block cap of the DC-block section.

## Chosen point and LO path

The chosen combination is the screened one whose least margin is greatest, each margin counted in units of the margin it must keep. On a tie the smaller supply current wins.

The pulse gates of the LO path rest low. At ff_cold the chosen point reads 1.477 V steady, 1.366 V from a start at a high rest and 1.589 V from a start at a low rest, and at ff_hot 1.368, 1.437 and 1.493 V, all with ideal pulses.

| Figure | Value | Limit | Margin | Margin to keep |
|---|---|---|---|---|
| conversion gain through the LO path, worst of tt, ss_cold and ss_hot | -0.989 dB | at least -4 dB | 3.011 dB | 1.0 dB |
| IIP3 through the LO path, worst of tt, ss_cold and ss_hot | 0.647 dBm | at least 3 dBm | -2.353 dBm | 3.0 dBm |
| largest gate voltage with the +2.68 dBm tone, ff_cold and ff_hot, ideal pulses | 1.589 V | at most 1.65 V | 0.061 V | 0.05 V |
| threshold less off-state VGS at ff_hot | 0.441 V | at least 0 V | 0.441 V | 0.1 V |
| duty of every phase at 1.2 V, both measures, distance to 20 or 30% | 0.872 points | at least 0 points | 0.872 points | 1.5 points |
| I/Q phase error at every corner, largest magnitude | 0.038 deg | at most 2 deg | 1.962 deg | 0.5 deg |
| I/Q phase error over the mismatch samples at tt, magnitude of the mean plus 3 sigma | 2.239 deg | at most 2 deg | -0.239 deg | 0.5 deg |
| supply current of the LO path, largest over the corners | 2.816 mA | at most 3 mA | 0.184 mA | 0.5 mA |

The sizes carry a DC-block cap of 1.5 pF and the VB network mos s2 0.25p: a feed of 100 um, a diode of 200 um in 40 fingers and Cvb of 0.25 pF. The two DC-block caps take about 4000 um2 at twice their plate area at 1.5 fF/um2, and the VB network about 1569 um2 on the bases of the VB section. The block's estimate is in docs/area.md.

