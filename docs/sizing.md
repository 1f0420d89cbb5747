# Sizing of the mixer switches, their gate drive, the LO path, the DC block and the VB network

The chosen point (w10u_k0.7_replica) has switches of 20 um, each two units of 10 um in 8 fingers at 0.13 um, coupling caps of 121 fF for a coupling ratio k of 0.7, gate bias resistors of 23.1 kohm, and VB from the replica network, which gives 0.808 to 1.014 V over the corners. Its LO path is the candidate nand_medium of the section on the LO path, whose pulse gates rest low. The DC-block caps are 1.5 pF and the VB network is mos s2 0.25p of the section on VB at LO start, with its feed and diode replaced by the threshold_falling form of the section on VB forms. No combination of switch point and LO path holds every limit with its margin, and this is the best one found. Its least margin is on iip3_dbm (-0.78 of the margin it must keep).

The switch figures are from the schematic study core (benches/study/study_core.spice, four switch_quad cells with ideal coupling, bias and dc-block passives) with ideal 25% LO pulses of 25 ps edges, through the gain bench (benches/gain.sp), the two-tone bench (benches/iip3.sp) and the gate-stress bench (sizing/stress.sp). With ideal pulses the sweep would choose w20u_k0.7_replica, on an LO current estimated as 2.1 times the gate load. The LO path figures are from the same core driven by the LO path of each candidate (sizing/lo.sp, and the gain and two-tone benches with the LO path in place of the ideal pulses), and they replace that estimate. The command `make sizing` runs every step: the sweep, the LO path step, the checks of the chosen combination, the DC-block and VB network steps at the chosen point and the VB form step, and `--lo`, `--checks`, `--network` or `--forms` runs a step again on the recorded sweep. Each records every run's figures in sizing/results.txt, and `tclsh sizing/size_iq_mixer.tcl --from sizing/results.txt` wrote this report and mixer/sizes.tcl and mixer/sizes.spice from that record.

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

The phase spread under mismatch comes mostly from the chains' first stage (the spread table below), which is held at the 10 fF input bound, and with the gates resting low the chains already have the fewest stages that give the pulse gates their inputs. The samples ran at tt only. The row also fails at ss_cold and ss_hot, where the slower edges widen the spread. The next lever is a larger first stage, with a larger input capacitance than the 10 fF bound allows for the LO inputs.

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
| high | MIM | 1 | 2 | 0.877 / 0.794 / 0.659 | 361 / 111 / 99 | 4051 | no |
| high | MIM | 1 | 4 | 0.934 / 0.858 / 0.721 | 396 / 127 / 117 | 6717 | yes |
| high | MIM | 1 | 6 | 0.957 / 0.884 / 0.746 | 380 / 137 / 130 | 9384 | yes |
| high | MIM | 2 | 2 | 0.886 / 0.814 / 0.681 | 187 / 57 / 51 | 4035 | no |
| high | MIM | 2 | 4 | 0.938 / 0.868 / 0.731 | 229 / 65 / 60 | 6701 | yes |
| high | MIM | 2 | 6 | 0.959 / 0.890 / 0.752 | 250 / 70 / 67 | 9368 | yes |
| high | MIM | 4 | 1 | 0.847 / 0.792 / 0.664 | 81 / 27 / 24 | 3362 | no |
| high | MIM | 4 | 2 | 0.901 / 0.843 / 0.710 | 97 / 30 / 27 | 4696 | yes |
| high | MIM | 4 | 4 | 0.944 / 0.882 / 0.745 | 117 / 34 / 32 | 7362 | yes |
| high | MIM | 4 | 6 | 0.963 / 0.899 / 0.761 | 130 / 37 / 35 | 10029 | yes |
| high | MOS | 1 | 2 | 0.874 / 0.799 / 0.658 | 360 / 112 / 99 | 2763 | no |
| high | MOS | 1 | 4 | 0.932 / 0.861 / 0.720 | 397 / 129 / 118 | 4088 | yes |
| high | MOS | 1 | 6 | 0.956 / 0.885 / 0.744 | 382 / 141 / 132 | 5414 | yes |
| high | MOS | 2 | 2 | 0.884 / 0.818 / 0.680 | 186 / 57 / 51 | 2747 | no |
| high | MOS | 2 | 4 | 0.936 / 0.870 / 0.731 | 228 / 65 / 60 | 4072 | yes |
| high | MOS | 2 | 6 | 0.958 / 0.892 / 0.751 | 250 / 71 / 67 | 5398 | yes |
| high | MOS | 4 | 2 | 0.899 / 0.846 / 0.710 | 97 / 30 / 27 | 3408 | yes |
| high | MOS | 4 | 4 | 0.943 / 0.884 / 0.745 | 117 / 34 / 32 | 4733 | yes |
| high | MOS | 4 | 6 | 0.962 / 0.900 / 0.761 | 129 / 37 / 35 | 6059 | yes |
| low | MIM | 1 | 0.25 | 1.014 / 0.947 / 0.808 | 46 / 17 / 19 | 1717 | yes |
| low | MIM | 1 | 0.5 | 1.014 / 0.947 / 0.808 | 53 / 18 / 20 | 2051 | yes |
| low | MIM | 1 | 6 | 1.014 / 0.947 / 0.808 | 88 / 30 / 35 | 9384 | yes |
| low | MIM | 2 | 0.25 | 1.014 / 0.947 / 0.808 | 28 / 11 / 13 | 1701 | yes |
| low | MIM | 2 | 0.5 | 1.014 / 0.947 / 0.808 | 31 / 12 / 13 | 2035 | yes |
| low | MIM | 4 | 0.25 | 1.014 / 0.947 / 0.808 | 18 / 7 / 8 | 2362 | yes |
| low | MIM | 4 | 0.5 | 1.014 / 0.947 / 0.808 | 20 / 8 / 8 | 2696 | yes |
| low | MOS | 1 | 0.25 | 1.014 / 0.947 / 0.808 | 46 / 17 / 19 | 1587 | yes |
| low | MOS | 1 | 0.5 | 1.014 / 0.947 / 0.808 | 53 / 18 / 20 | 1745 | yes |
| low | MOS | 2 | 0.25 | 1.014 / 0.947 / 0.808 | 28 / 11 / 13 | 1571 | yes |
| low | MOS | 2 | 0.5 | 1.014 / 0.947 / 0.808 | 31 / 12 / 13 | 1729 | yes |
| low | MOS | 4 | 0.25 | 1.014 / 0.947 / 0.808 | 18 / 7 / 8 | 2232 | yes |
| low | MOS | 4 | 0.5 | 1.014 / 0.947 / 0.808 | 20 / 8 / 8 | 2390 | yes |

The area of each variant is an estimate for each part from cells drawn earlier, since the variants themselves are not drawn.

| Part | Basis |
|---|---|
| feed | rppd bar width times its length plus two heads of 1.51 um, times 9.24 for the dummy bars and spacing, both from rppd_array_vb as drawn at the earlier sizes (4.62 by 203.02 um for a 0.5 by 200 um bar) |
| diode | 4.46 um2 per um of gate width, from switch_quad_w20 (23.2 by 7.69 um for 40 um of switch gate width) |
| MIM Cvb | 2 times the plate area at 1.5 fF/um2 |
| MOS Cvb | fingers at a pitch of the gate length plus 0.38 um of contacted diffusion, each as wide as its gate plus two 0.18 um end caps, times 7 for the dummy fingers, Metal2 tracks and substrate tap of the switch quad that draws it (switch_quad_vb, 203.6 um2 for 29.0 um2 of gate pitch) |

### Chosen VB network of each rest state

The choice of each rest state is the variant of least area whose start holds both bounds at every corner. The LO path's pulse gates rest low (sizing::rest).

| Rest | Variant | Feed (um2) | Diode (um2) | Cvb (um2) | Area (um2) |
|---|---|---|---|---|---|
| high | mos s4 2p | 245 | 1784 | 1379 | 3408 |
| low | mos s2 0.25p | 476 | 892 | 203 | 1571 |

| Rest | Corner | VB at rest (V) | Lowest VB (V) | Highest VB (V) | Settled VB (V) | Recovery (ns) | Recovery to rest VB (ns) | Feed current (uA) |
|---|---|---|---|---|---|---|---|---|
| high | ss_cold | 1.014 | 0.899 | 1.014 | 1.014 | 96.7 | 96.7 | 2.38 |
| high | ff_cold | 0.947 | 0.846 | 0.947 | 0.947 | 30.0 | 30.0 | 16.37 |
| high | ff_hot | 0.808 | 0.710 | 0.808 | 0.808 | 27.1 | 27.1 | 21.83 |
| low | ss_cold | 1.014 | 1.014 | 1.071 | 1.014 | 27.9 | 28.3 | 1.19 |
| low | ff_cold | 0.947 | 0.947 | 0.984 | 0.947 | 11.3 | 11.3 | 8.21 |
| low | ff_hot | 0.808 | 0.808 | 0.852 | 0.808 | 12.5 | 12.5 | 10.94 |

With a high rest the next smallest network that holds is mos s2 4p at 4072 um2. The MOS cap of mos s4 2p is 40.32 um wide and draws at most 57.1 nA of gate current (ff_hot), 0.3% of the feed current there.

With a low rest the next smallest network that holds is mos s1 0.25p at 1587 um2. The MOS cap of mos s2 0.25p is 5.04 um wide and draws at most 7.1 nA of gate current (ff_hot), 0.1% of the feed current there.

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
| high | mos s4 2p | 3408 | 1.477 | yes |
| low | mos s2 0.25p | 1571 | 1.589 | yes |

The pulse gates rest low, because its network takes 1571 um2 against 3408 um2 for a high rest. The core's sizes carry the low rest's network, mos s2 0.25p, and the DC-block cap of the DC-block section.

## VB forms over the supply range

The replica's VB follows the switch threshold and rises with the supply, so it is highest at ss at 1.32 V, where the gate stress binds, and low at ss_hot at 1.08 V, where IIP3 through the LO path binds. Five forms are compared at the chosen switch point (w10u_k0.7), each with the network step's DC-block cap and MOS decoupling cap and with the pulse gates resting low. The replica is the network step's choice. The falling replica takes VB below its diode through an rppd drop that carries a mirrored copy of the diode current, so VB falls as the feed current rises with VDD (form 4 of vb_network). The threshold form runs a long, narrow diode near its zero-temperature-coefficient current density, so its VB holds up at hot. The threshold falling form combines the two, and the threshold steep form is the same with a shorter diode and a longer drop, so that VB falls faster with VDD. Every figure of this section was recorded by `tclsh sizing/size_iq_mixer.tcl --forms` on the recorded sweep.

| Form | vb_network form | Parts, rppd 0.5 um wide, W/L of the devices |
|---|---|---|
| replica | 1 | feed 100 um, diode 200/0.13 um in 40 |
| falling | 4 | feed 50 um, diode 20/0.13 um in 4, drop 100 um, mirror 20/0.13 um in 4 |
| threshold | 1 | feed 100 um, diode 2/8 um in 1 |
| threshold_falling | 4 | feed 12.5 um, diode 1/1 um in 1, drop 60 um, mirror 1.7/1 um in 1 |
| threshold_steep | 4 | feed 12.5 um, diode 1/0.7 um in 1, drop 70 um, mirror 1.4/0.7 um in 1 |

| VB (V) | Supply (V) | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs | Feed current, largest (uA) |
|---|---|---|---|---|---|---|---|---|---|
| replica | 1.08 | 0.913 | 1.014 | 0.881 | 0.923 | 0.786 | 0.939 | 0.890 | 6.3 |
| replica | 1.2 | 0.928 | 1.036 | 0.897 | 0.937 | 0.799 | 0.956 | 0.904 | 8.6 |
| replica | 1.32 | 0.939 | 1.048 | 0.908 | 0.947 | 0.808 | 0.968 | 0.914 | 10.9 |
| falling | 1.08 | 0.883 | 1.022 | 0.847 | 0.888 | 0.718 | 0.922 | 0.848 | 8.8 |
| falling | 1.2 | 0.840 | 0.984 | 0.808 | 0.841 | 0.687 | 0.878 | 0.806 | 13.1 |
| falling | 1.32 | 0.797 | 0.929 | 0.769 | 0.795 | 0.664 | 0.832 | 0.765 | 17.5 |
| threshold | 1.08 | 1.024 | 1.042 | 1.025 | 1.018 | 1.008 | 1.031 | 1.017 | 1.5 |
| threshold | 1.2 | 1.092 | 1.107 | 1.101 | 1.078 | 1.082 | 1.101 | 1.083 | 2.7 |
| threshold | 1.32 | 1.150 | 1.160 | 1.168 | 1.128 | 1.148 | 1.160 | 1.139 | 4.2 |
| threshold_falling | 1.08 | 0.905 | 0.996 | 0.907 | 0.878 | 0.813 | 0.937 | 0.872 | 11.6 |
| threshold_falling | 1.2 | 0.830 | 0.927 | 0.859 | 0.781 | 0.776 | 0.872 | 0.791 | 19.1 |
| threshold_falling | 1.32 | 0.752 | 0.808 | 0.799 | 0.712 | 0.753 | 0.780 | 0.732 | 29.3 |
| threshold_steep | 1.08 | 0.898 | 1.003 | 0.896 | 0.871 | 0.786 | 0.934 | 0.860 | 12.3 |
| threshold_steep | 1.2 | 0.808 | 0.925 | 0.832 | 0.760 | 0.744 | 0.854 | 0.766 | 20.2 |
| threshold_steep | 1.32 | 0.728 | 0.793 | 0.766 | 0.695 | 0.723 | 0.754 | 0.709 | 29.9 |

The hand figure of VB takes the diode's I-V from the kit's model at the corner (one device, drain on gate, source at VCM) and each rppd's resistance at the corner, and solves the network for the diode's operating current (sizing/vb_hand.tcl). It must lie within 25 mV of the operating point of the whole network.

| Form | Corner | Supply (V) | Hand (V) | Simulated (V) | Difference (mV) | Within 25 mV |
|---|---|---|---|---|---|---|
| replica | ss_cold | 1.08 | 1.014 | 1.014 | +0.0 | yes |
| replica | ss_cold | 1.32 | 1.048 | 1.048 | +0.0 | yes |
| replica | ss_hot | 1.08 | 0.881 | 0.881 | +0.0 | yes |
| replica | ss_hot | 1.32 | 0.908 | 0.908 | +0.0 | yes |
| falling | ss_cold | 1.08 | 1.022 | 1.022 | +0.0 | yes |
| falling | ss_cold | 1.32 | 0.929 | 0.929 | +0.0 | yes |
| falling | ss_hot | 1.08 | 0.847 | 0.847 | +0.0 | yes |
| falling | ss_hot | 1.32 | 0.769 | 0.769 | +0.0 | yes |
| threshold | ss_cold | 1.08 | 1.042 | 1.042 | +0.0 | yes |
| threshold | ss_cold | 1.32 | 1.160 | 1.160 | -0.0 | yes |
| threshold | ss_hot | 1.08 | 1.025 | 1.025 | -0.0 | yes |
| threshold | ss_hot | 1.32 | 1.168 | 1.168 | -0.0 | yes |
| threshold_falling | ss_cold | 1.08 | 0.996 | 0.996 | +0.0 | yes |
| threshold_falling | ss_cold | 1.32 | 0.808 | 0.808 | -0.0 | yes |
| threshold_falling | ss_hot | 1.08 | 0.907 | 0.907 | -0.0 | yes |
| threshold_falling | ss_hot | 1.32 | 0.799 | 0.799 | +0.1 | yes |
| threshold_steep | ss_cold | 1.08 | 1.003 | 1.003 | +0.0 | yes |
| threshold_steep | ss_cold | 1.32 | 0.794 | 0.793 | +0.1 | yes |
| threshold_steep | ss_hot | 1.08 | 0.896 | 0.896 | -0.0 | yes |
| threshold_steep | ss_hot | 1.32 | 0.766 | 0.766 | +0.3 | yes |

The slopes of VB over the supply (1.08 to 1.32 V) and over temperature (ss_cold to ss_hot) follow, each cell the hand figure and then the simulated one.

| Form | dVB/dVDD ss_cold (V/V) | dVB/dVDD ss_hot (V/V) | dVB/dT at 1.08 V (mV/K) | dVB/dT at 1.32 V (mV/K) |
|---|---|---|---|---|
| replica | 0.142, 0.142 | 0.113, 0.113 | -0.81, -0.81 | -0.85, -0.85 |
| falling | -0.386, -0.386 | -0.326, -0.326 | -1.06, -1.06 | -0.97, -0.97 |
| threshold | 0.492, 0.492 | 0.595, 0.595 | -0.10, -0.10 | 0.05, 0.05 |
| threshold_falling | -0.784, -0.784 | -0.451, -0.451 | -0.54, -0.54 | -0.05, -0.05 |
| threshold_steep | -0.874, -0.874 | -0.542, -0.543 | -0.65, -0.65 | -0.17, -0.17 |

### Stress set

The stress set is the largest gate-to-channel voltage of the gate-stress bench with the +2.68 dBm tone over a whole beat, steady and from LO start at the low rest, at ff_cold, ff_hot, ss_cold and ss_hot, each with the supply at 1.32 V and the MIM caps at 1.10 times nominal (cap_wcs). These runs stand beside the locked corners. The off margin is the threshold at ff_hot less the off-state VGS, VB - 0.25 k VDD - VCM, and the start bounds are those of the section on VB at LO start (lowest VB at least VCM + 0.1 V and back within 10 mV in 500 ns at ss_cold, ff_cold, ff_hot). The limit is 1.65 V and the study keeps 0.05 V.

| Form | ff_cold steady | ff_cold start | ff_hot steady | ff_hot start | ss_cold steady | ss_cold start | ss_hot steady | ss_hot start | Largest (V) | Off margin (V) | Start bounds | Holds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| replica | 1.481 | 1.602 | 1.367 | 1.505 | 1.601 | 1.724 | 1.487 | 1.628 | 1.724 | 0.441 | hold | no |
| falling | 1.368 | 1.525 | 1.253 | 1.419 | 1.515 | 1.665 | 1.377 | 1.543 | 1.665 | 0.585 | fail | no |
| threshold | 1.582 | 1.673 | 1.562 | 1.660 | 1.669 | 1.770 | 1.650 | 1.753 | 1.770 | 0.101 | hold | no |
| threshold_falling | 1.296 | 1.471 | 1.327 | 1.475 | 1.401 | 1.588 | 1.402 | 1.563 | 1.588 | 0.496 | hold | yes |
| threshold_steep | 1.282 | 1.458 | 1.303 | 1.457 | 1.390 | 1.577 | 1.373 | 1.541 | 1.577 | 0.526 | fail | no |

| Form | Corner | Lowest VB (V) | Highest VB (V) | Recovery (ns) | Feed current (uA) |
|---|---|---|---|---|---|
| replica | ss_cold | 1.014 | 1.071 | 27.9 | 1.19 |
| replica | ff_cold | 0.947 | 0.984 | 10.8 | 8.21 |
| replica | ff_hot | 0.808 | 0.852 | 12.5 | 10.94 |
| falling | ss_cold | 1.022 | 1.136 | 118.8 | 1.06 |
| falling | ff_cold | 0.795 | 0.915 | 60.8 | 13.40 |
| falling | ff_hot | 0.664 | 0.783 | 46.7 | 17.52 |
| threshold | ss_cold | 1.042 | 1.142 | 83.3 | 0.69 |
| threshold | ff_cold | 1.128 | 1.230 | 52.1 | 4.22 |
| threshold | ff_hot | 1.147 | 1.260 | 72.1 | 3.70 |
| threshold_falling | ss_cold | 0.996 | 1.106 | 76.3 | 2.91 |
| threshold_falling | ff_cold | 0.712 | 0.816 | 28.8 | 29.28 |
| threshold_falling | ff_hot | 0.753 | 0.861 | 32.9 | 27.00 |
| threshold_steep | ss_cold | 1.003 | 1.115 | 87.5 | 2.54 |
| threshold_steep | ff_cold | 0.695 | 0.800 | 28.8 | 29.87 |
| threshold_steep | ff_hot | 0.723 | 0.829 | 31.3 | 28.66 |

By hand, the replica form's steady figure at ss_cold is VB (1.048 V) plus 0.75 k VDD with k = 0.735 of the larger MIM, a gate peak of 1.776 V, less the channel's lowest level. The channel swings by the tone's share that reaches half the mixer's differential input impedance (1009.7 ohm at -46.7 degrees, the DC-block section at 1.5 pF and tt) behind 50 ohm and the DC block, 0.539 V, less a cubic compression by the run's own IIP3 at that corner (10.32 dBm), which leaves 0.446 V (sizing/vb_hand.tcl, stress_hand). The hand figure is 1.622 V against 1.601 V simulated, +20.7 mV, within the 50 mV of the cross-check. Without the compression the hand figure would read 1.714 V, +113.5 mV from the run, because the tone compresses the channel's swing.

With ideal 25% pulses at w10u_k0.7, gain and IIP3 read as follows, IIP3 also with the MIM caps at 0.90 times nominal (cap_bcs) at ss_cold and ss_hot.

| Form | Gain, worst (dB) | IIP3 tt (dBm) | IIP3 ss_cold (dBm) | IIP3 ss_hot (dBm) | IIP3 ss_cold, smaller MIM (dBm) | IIP3 ss_hot, smaller MIM (dBm) |
|---|---|---|---|---|---|---|
| replica | -0.99 | 11.59 | 10.32 | 8.54 | 9.73 | 7.97 |
| falling | -1.03 | 9.85 | 10.69 | 7.81 | 9.92 | 7.09 |
| threshold | -0.90 | 12.77 | 11.05 | 11.41 | 10.36 | 10.98 |
| threshold_falling | -0.97 | 9.52 | 10.04 | 9.45 | 9.30 | 8.81 |
| threshold_steep | -0.98 | 8.89 | 10.23 | 9.21 | 9.48 | 8.55 |

### Switch points with the threshold_falling form

The sweep's gain, IIP3 and stress benches ran again with the threshold_falling form at the switch points below, with ideal pulses, the stress set in place of the sweep's ff_cold and ff_hot runs and IIP3 with the smaller MIM as well. The start bounds were run at w10u_k0.7 only. The LO estimate is the sweep's.

| Point | Gain, worst (dB) | IIP3, worst (dBm) | Stress set, largest (V) | Off margin (V) | LO estimate (mA) | Least margin |
|---|---|---|---|---|---|---|
| w5u_k0.6 | -1.30 | 3.23 | 1.458 | 0.463 | 0.42 | 0.08 (iip3_dbm) |
| w5u_k0.7 | -1.14 | 5.97 | 1.593 | 0.496 | 0.50 | 0.99 (iip3_dbm) |
| w5u_k0.8 | -1.03 | 8.35 | 1.727 | 0.529 | 0.58 | -1.54 (vgs_max_v) |
| w10u_k0.6 | -1.07 | 6.05 | 1.452 | 0.463 | 0.84 | 1.02 (iip3_dbm) |
| w10u_k0.7 | -0.97 | 8.81 | 1.588 | 0.496 | 0.99 | 1.25 (vgs_max_v) |
| w10u_k0.8 | -0.89 | 11.02 | 1.719 | 0.529 | 1.15 | -1.37 (vgs_max_v) |
| w20u_k0.6 | -1.11 | 8.76 | 1.440 | 0.455 | 1.68 | 1.92 (iip3_dbm) |
| w20u_k0.7 | -1.02 | 11.04 | 1.570 | 0.488 | 1.97 | 1.60 (vgs_max_v) |
| w20u_k0.8 | -0.95 | 12.76 | 1.694 | 0.521 | 2.29 | -0.87 (vgs_max_v) |

The best of these on the sweep's rule is w20u_k0.6.

### Gate levels through the LO path

Each switch gate's high and low level through the LO path (nand_medium, sizing/lo.sp without RF) at every corner and supply, with the lowest of the four gate peaks as the gate high, the lowest gate level as its low and the lowest pulse peak. The supply current is the whole VDD current of the run, the LO path with the VB network's feed. Gain and IIP3 through the LO path stand beside the rows where they were run, at each corner's own supply with nominal MIM.

| Form | Point | Corner | Supply (V) | VB (V) | Gate high (V) | Gate low (V) | Pulse peak (V) | Supply current (mA) | Gain (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|
| replica | w10u_k0.7 | tt | 1.08 | 0.913 | 1.486 | 0.665 | 1.090 | 2.094 |  |  |
| replica | w10u_k0.7 | tt | 1.2 | 0.928 | 1.575 | 0.662 | 1.244 | 2.424 | -0.95 | 10.41 |
| replica | w10u_k0.7 | tt | 1.32 | 0.939 | 1.646 | 0.655 | 1.369 | 2.714 |  |  |
| replica | w10u_k0.7 | ss_cold | 1.08 | 1.014 | 1.458 | 0.763 | 0.867 | 1.844 | -1.08 | 4.19 |
| replica | w10u_k0.7 | ss_cold | 1.2 | 1.036 | 1.682 | 0.752 | 1.246 | 2.352 |  |  |
| replica | w10u_k0.7 | ss_cold | 1.32 | 1.048 | 1.761 | 0.749 | 1.382 | 2.655 |  |  |
| replica | w10u_k0.7 | ss_hot | 1.08 | 0.881 | 1.322 | 0.648 | 0.832 | 1.789 | -1.31 | 1.21 |
| replica | w10u_k0.7 | ss_hot | 1.2 | 0.897 | 1.530 | 0.627 | 1.190 | 2.269 |  |  |
| replica | w10u_k0.7 | ss_hot | 1.32 | 0.908 | 1.621 | 0.617 | 1.349 | 2.592 |  |  |
| replica | w10u_k0.7 | ff_cold | 1.08 | 0.923 | 1.509 | 0.692 | 1.125 | 2.218 |  |  |
| replica | w10u_k0.7 | ff_cold | 1.2 | 0.937 | 1.582 | 0.688 | 1.251 | 2.530 |  |  |
| replica | w10u_k0.7 | ff_cold | 1.32 | 0.947 | 1.651 | 0.679 | 1.373 | 2.812 |  |  |
| replica | w10u_k0.7 | ff_hot | 1.08 | 0.786 | 1.373 | 0.562 | 1.097 | 2.191 |  |  |
| replica | w10u_k0.7 | ff_hot | 1.2 | 0.799 | 1.450 | 0.552 | 1.231 | 2.515 |  |  |
| replica | w10u_k0.7 | ff_hot | 1.32 | 0.808 | 1.520 | 0.541 | 1.357 | 2.821 |  |  |
| replica | w10u_k0.7 | sf | 1.08 | 0.939 | 1.508 | 0.706 | 1.055 | 2.013 |  |  |
| replica | w10u_k0.7 | sf | 1.2 | 0.956 | 1.618 | 0.700 | 1.246 | 2.395 |  |  |
| replica | w10u_k0.7 | sf | 1.32 | 0.968 | 1.688 | 0.691 | 1.373 | 2.700 |  |  |
| replica | w10u_k0.7 | fs | 1.08 | 0.890 | 1.452 | 0.631 | 1.097 | 2.134 |  |  |
| replica | w10u_k0.7 | fs | 1.2 | 0.904 | 1.539 | 0.630 | 1.241 | 2.445 |  |  |
| replica | w10u_k0.7 | fs | 1.32 | 0.914 | 1.613 | 0.624 | 1.366 | 2.726 |  |  |
| falling | w10u_k0.7 | tt | 1.08 | 0.883 | 1.462 | 0.635 | 1.091 | 2.091 |  |  |
| falling | w10u_k0.7 | tt | 1.2 | 0.840 | 1.501 | 0.571 | 1.245 | 2.414 |  |  |
| falling | w10u_k0.7 | tt | 1.32 | 0.797 | 1.525 | 0.507 | 1.370 | 2.696 |  |  |
| falling | w10u_k0.7 | ss_cold | 1.08 | 1.022 | 1.461 | 0.768 | 0.866 | 1.844 |  |  |
| falling | w10u_k0.7 | ss_cold | 1.2 | 0.984 | 1.642 | 0.701 | 1.247 | 2.347 |  |  |
| falling | w10u_k0.7 | ss_cold | 1.32 | 0.929 | 1.661 | 0.627 | 1.383 | 2.640 |  |  |
| falling | w10u_k0.7 | ss_hot | 1.08 | 0.847 | 1.286 | 0.606 | 0.838 | 1.788 |  |  |
| falling | w10u_k0.7 | ss_hot | 1.2 | 0.808 | 1.454 | 0.534 | 1.193 | 2.261 |  |  |
| falling | w10u_k0.7 | ss_hot | 1.32 | 0.769 | 1.501 | 0.472 | 1.351 | 2.577 |  |  |
| falling | w10u_k0.7 | ff_cold | 1.08 | 0.888 | 1.480 | 0.655 | 1.125 | 2.214 |  |  |
| falling | w10u_k0.7 | ff_cold | 1.2 | 0.841 | 1.498 | 0.586 | 1.252 | 2.517 |  |  |
| falling | w10u_k0.7 | ff_cold | 1.32 | 0.795 | 1.517 | 0.520 | 1.373 | 2.791 |  |  |
| falling | w10u_k0.7 | ff_hot | 1.08 | 0.718 | 1.312 | 0.489 | 1.098 | 2.184 |  |  |
| falling | w10u_k0.7 | ff_hot | 1.2 | 0.687 | 1.351 | 0.434 | 1.232 | 2.502 |  |  |
| falling | w10u_k0.7 | ff_hot | 1.32 | 0.664 | 1.393 | 0.388 | 1.357 | 2.804 |  |  |
| falling | w10u_k0.7 | sf | 1.08 | 0.922 | 1.490 | 0.685 | 1.056 | 2.011 |  |  |
| falling | w10u_k0.7 | sf | 1.2 | 0.878 | 1.549 | 0.617 | 1.246 | 2.385 |  |  |
| falling | w10u_k0.7 | sf | 1.32 | 0.832 | 1.570 | 0.549 | 1.373 | 2.682 |  |  |
| falling | w10u_k0.7 | fs | 1.08 | 0.848 | 1.422 | 0.592 | 1.098 | 2.130 |  |  |
| falling | w10u_k0.7 | fs | 1.2 | 0.806 | 1.459 | 0.531 | 1.242 | 2.434 |  |  |
| falling | w10u_k0.7 | fs | 1.32 | 0.765 | 1.485 | 0.471 | 1.367 | 2.707 |  |  |
| threshold | w10u_k0.7 | tt | 1.08 | 1.024 | 1.587 | 0.786 | 1.087 | 2.107 |  |  |
| threshold | w10u_k0.7 | tt | 1.2 | 1.092 | 1.727 | 0.841 | 1.243 | 2.447 |  |  |
| threshold | w10u_k0.7 | tt | 1.32 | 1.150 | 1.843 | 0.885 | 1.369 | 2.746 |  |  |
| threshold | w10u_k0.7 | ss_cold | 1.08 | 1.042 | 1.479 | 0.791 | 0.863 | 1.845 |  |  |
| threshold | w10u_k0.7 | ss_cold | 1.2 | 1.107 | 1.751 | 0.832 | 1.245 | 2.362 |  |  |
| threshold | w10u_k0.7 | ss_cold | 1.32 | 1.160 | 1.868 | 0.875 | 1.382 | 2.672 |  |  |
| threshold | w10u_k0.7 | ss_hot | 1.08 | 1.025 | 1.435 | 0.798 | 0.814 | 1.795 |  |  |
| threshold | w10u_k0.7 | ss_hot | 1.2 | 1.101 | 1.712 | 0.848 | 1.182 | 2.292 |  |  |
| threshold | w10u_k0.7 | ss_hot | 1.32 | 1.168 | 1.859 | 0.900 | 1.346 | 2.626 |  |  |
| threshold | w10u_k0.7 | ff_cold | 1.08 | 1.018 | 1.595 | 0.794 | 1.124 | 2.231 |  |  |
| threshold | w10u_k0.7 | ff_cold | 1.2 | 1.078 | 1.709 | 0.838 | 1.251 | 2.551 |  |  |
| threshold | w10u_k0.7 | ff_cold | 1.32 | 1.128 | 1.813 | 0.872 | 1.373 | 2.841 |  |  |
| threshold | w10u_k0.7 | ff_hot | 1.08 | 1.008 | 1.572 | 0.800 | 1.094 | 2.219 |  |  |
| threshold | w10u_k0.7 | ff_hot | 1.2 | 1.082 | 1.706 | 0.855 | 1.230 | 2.555 |  |  |
| threshold | w10u_k0.7 | ff_hot | 1.32 | 1.148 | 1.827 | 0.903 | 1.356 | 2.871 |  |  |
| threshold | w10u_k0.7 | sf | 1.08 | 1.031 | 1.585 | 0.803 | 1.050 | 2.022 |  |  |
| threshold | w10u_k0.7 | sf | 1.2 | 1.101 | 1.749 | 0.856 | 1.245 | 2.414 |  |  |
| threshold | w10u_k0.7 | sf | 1.32 | 1.160 | 1.865 | 0.901 | 1.372 | 2.729 |  |  |
| threshold | w10u_k0.7 | fs | 1.08 | 1.017 | 1.571 | 0.773 | 1.093 | 2.149 |  |  |
| threshold | w10u_k0.7 | fs | 1.2 | 1.083 | 1.708 | 0.828 | 1.240 | 2.470 |  |  |
| threshold | w10u_k0.7 | fs | 1.32 | 1.139 | 1.822 | 0.870 | 1.366 | 2.761 |  |  |
| threshold_falling | w10u_k0.7 | tt | 1.08 | 0.905 | 1.481 | 0.659 | 1.090 | 2.097 |  |  |
| threshold_falling | w10u_k0.7 | tt | 1.2 | 0.830 | 1.492 | 0.560 | 1.245 | 2.419 | -0.96 | 8.33 |
| threshold_falling | w10u_k0.7 | tt | 1.32 | 0.752 | 1.483 | 0.458 | 1.370 | 2.700 |  |  |
| threshold_falling | w10u_k0.7 | ss_cold | 1.08 | 0.996 | 1.441 | 0.741 | 0.869 | 1.844 | -1.10 | 3.05 |
| threshold_falling | w10u_k0.7 | ss_cold | 1.2 | 0.927 | 1.590 | 0.639 | 1.248 | 2.344 |  |  |
| threshold_falling | w10u_k0.7 | ss_cold | 1.32 | 0.808 | 1.551 | 0.496 | 1.383 | 2.631 |  |  |
| threshold_falling | w10u_k0.7 | ss_hot | 1.08 | 0.907 | 1.337 | 0.670 | 0.829 | 1.793 | -1.27 | 1.34 |
| threshold_falling | w10u_k0.7 | ss_hot | 1.2 | 0.859 | 1.499 | 0.589 | 1.191 | 2.271 |  |  |
| threshold_falling | w10u_k0.7 | ss_hot | 1.32 | 0.799 | 1.527 | 0.504 | 1.351 | 2.589 |  |  |
| threshold_falling | w10u_k0.7 | ff_cold | 1.08 | 0.878 | 1.470 | 0.644 | 1.125 | 2.217 |  |  |
| threshold_falling | w10u_k0.7 | ff_cold | 1.2 | 0.781 | 1.444 | 0.521 | 1.252 | 2.516 |  |  |
| threshold_falling | w10u_k0.7 | ff_cold | 1.32 | 0.712 | 1.440 | 0.429 | 1.373 | 2.792 |  |  |
| threshold_falling | w10u_k0.7 | ff_hot | 1.08 | 0.813 | 1.397 | 0.590 | 1.097 | 2.201 |  |  |
| threshold_falling | w10u_k0.7 | ff_hot | 1.2 | 0.776 | 1.431 | 0.528 | 1.232 | 2.522 |  |  |
| threshold_falling | w10u_k0.7 | ff_hot | 1.32 | 0.753 | 1.472 | 0.483 | 1.357 | 2.828 |  |  |
| threshold_falling | w10u_k0.7 | sf | 1.08 | 0.937 | 1.504 | 0.702 | 1.055 | 2.015 |  |  |
| threshold_falling | w10u_k0.7 | sf | 1.2 | 0.872 | 1.543 | 0.610 | 1.246 | 2.390 |  |  |
| threshold_falling | w10u_k0.7 | sf | 1.32 | 0.780 | 1.522 | 0.492 | 1.373 | 2.685 |  |  |
| threshold_falling | w10u_k0.7 | fs | 1.08 | 0.872 | 1.442 | 0.617 | 1.097 | 2.136 |  |  |
| threshold_falling | w10u_k0.7 | fs | 1.2 | 0.791 | 1.445 | 0.515 | 1.242 | 2.439 |  |  |
| threshold_falling | w10u_k0.7 | fs | 1.32 | 0.732 | 1.452 | 0.434 | 1.367 | 2.713 |  |  |
| threshold_falling | w20u_k0.6 | tt | 1.08 | 0.905 | 1.358 | 0.695 | 0.995 | 2.255 |  |  |
| threshold_falling | w20u_k0.6 | tt | 1.2 | 0.830 | 1.394 | 0.596 | 1.211 | 2.660 | -1.16 | 7.37 |
| threshold_falling | w20u_k0.6 | tt | 1.32 | 0.752 | 1.386 | 0.494 | 1.353 | 2.984 |  |  |
| threshold_falling | w20u_k0.6 | ss_cold | 1.08 | 0.996 | 1.306 | 0.782 | 0.724 | 1.913 | -1.47 | -1.53 |
| threshold_falling | w20u_k0.6 | ss_cold | 1.2 | 0.927 | 1.468 | 0.682 | 1.173 | 2.550 |  |  |
| threshold_falling | w20u_k0.6 | ss_cold | 1.32 | 0.808 | 1.449 | 0.537 | 1.356 | 2.901 |  |  |
| threshold_falling | w20u_k0.6 | ss_hot | 1.08 | 0.907 | 1.203 | 0.702 | 0.688 | 1.853 | -1.69 | -2.52 |
| threshold_falling | w20u_k0.6 | ss_hot | 1.2 | 0.859 | 1.363 | 0.624 | 1.085 | 2.435 |  |  |
| threshold_falling | w20u_k0.6 | ss_hot | 1.32 | 0.799 | 1.412 | 0.539 | 1.298 | 2.830 |  |  |
| threshold_falling | w20u_k0.6 | ff_cold | 1.08 | 0.878 | 1.374 | 0.678 | 1.088 | 2.439 |  |  |
| threshold_falling | w20u_k0.6 | ff_cold | 1.2 | 0.781 | 1.353 | 0.555 | 1.238 | 2.787 |  |  |
| threshold_falling | w20u_k0.6 | ff_cold | 1.32 | 0.712 | 1.346 | 0.463 | 1.363 | 3.097 |  |  |
| threshold_falling | w20u_k0.6 | ff_hot | 1.08 | 0.813 | 1.297 | 0.619 | 1.050 | 2.405 |  |  |
| threshold_falling | w20u_k0.6 | ff_hot | 1.2 | 0.776 | 1.336 | 0.559 | 1.210 | 2.779 |  |  |
| threshold_falling | w20u_k0.6 | ff_hot | 1.32 | 0.753 | 1.374 | 0.517 | 1.344 | 3.123 |  |  |
| threshold_falling | w20u_k0.6 | sf | 1.08 | 0.937 | 1.363 | 0.735 | 0.929 | 2.142 |  |  |
| threshold_falling | w20u_k0.6 | sf | 1.2 | 0.872 | 1.439 | 0.643 | 1.210 | 2.630 |  |  |
| threshold_falling | w20u_k0.6 | sf | 1.32 | 0.780 | 1.423 | 0.525 | 1.357 | 2.968 |  |  |
| threshold_falling | w20u_k0.6 | fs | 1.08 | 0.872 | 1.328 | 0.656 | 1.012 | 2.303 |  |  |
| threshold_falling | w20u_k0.6 | fs | 1.2 | 0.791 | 1.349 | 0.553 | 1.208 | 2.678 |  |  |
| threshold_falling | w20u_k0.6 | fs | 1.32 | 0.732 | 1.357 | 0.472 | 1.348 | 2.998 |  |  |
| threshold_steep | w10u_k0.7 | tt | 1.08 | 0.898 | 1.475 | 0.651 | 1.091 | 2.096 |  |  |
| threshold_steep | w10u_k0.7 | tt | 1.2 | 0.808 | 1.472 | 0.537 | 1.245 | 2.416 |  |  |
| threshold_steep | w10u_k0.7 | tt | 1.32 | 0.728 | 1.461 | 0.431 | 1.370 | 2.696 |  |  |
| threshold_steep | w10u_k0.7 | ss_cold | 1.08 | 1.003 | 1.447 | 0.748 | 0.869 | 1.844 |  |  |
| threshold_steep | w10u_k0.7 | ss_cold | 1.2 | 0.925 | 1.589 | 0.637 | 1.248 | 2.343 |  |  |
| threshold_steep | w10u_k0.7 | ss_cold | 1.32 | 0.793 | 1.539 | 0.481 | 1.383 | 2.629 |  |  |
| threshold_steep | w10u_k0.7 | ss_hot | 1.08 | 0.896 | 1.327 | 0.659 | 0.831 | 1.792 |  |  |
| threshold_steep | w10u_k0.7 | ss_hot | 1.2 | 0.832 | 1.475 | 0.560 | 1.192 | 2.268 |  |  |
| threshold_steep | w10u_k0.7 | ss_hot | 1.32 | 0.766 | 1.497 | 0.469 | 1.351 | 2.585 |  |  |
| threshold_steep | w10u_k0.7 | ff_cold | 1.08 | 0.871 | 1.464 | 0.636 | 1.125 | 2.216 |  |  |
| threshold_steep | w10u_k0.7 | ff_cold | 1.2 | 0.760 | 1.425 | 0.499 | 1.252 | 2.513 |  |  |
| threshold_steep | w10u_k0.7 | ff_cold | 1.32 | 0.695 | 1.425 | 0.410 | 1.373 | 2.789 |  |  |
| threshold_steep | w10u_k0.7 | ff_hot | 1.08 | 0.786 | 1.373 | 0.561 | 1.097 | 2.197 |  |  |
| threshold_steep | w10u_k0.7 | ff_hot | 1.2 | 0.744 | 1.402 | 0.495 | 1.232 | 2.518 |  |  |
| threshold_steep | w10u_k0.7 | ff_hot | 1.32 | 0.723 | 1.445 | 0.450 | 1.357 | 2.824 |  |  |
| threshold_steep | w10u_k0.7 | sf | 1.08 | 0.934 | 1.501 | 0.699 | 1.055 | 2.015 |  |  |
| threshold_steep | w10u_k0.7 | sf | 1.2 | 0.854 | 1.527 | 0.591 | 1.246 | 2.388 |  |  |
| threshold_steep | w10u_k0.7 | sf | 1.32 | 0.754 | 1.498 | 0.464 | 1.373 | 2.681 |  |  |
| threshold_steep | w10u_k0.7 | fs | 1.08 | 0.860 | 1.432 | 0.604 | 1.098 | 2.135 |  |  |
| threshold_steep | w10u_k0.7 | fs | 1.2 | 0.766 | 1.422 | 0.488 | 1.242 | 2.435 |  |  |
| threshold_steep | w10u_k0.7 | fs | 1.32 | 0.709 | 1.432 | 0.409 | 1.367 | 2.710 |  |  |

| Form | Point | Gain, worst (dB) | IIP3 tt (dBm) | IIP3 ss_cold (dBm) | IIP3 ss_hot (dBm) | IIP3 ss_cold, smaller MIM (dBm) | IIP3 ss_hot, smaller MIM (dBm) |
|---|---|---|---|---|---|---|---|
| replica | w10u_k0.7 | -1.31 | 10.41 | 4.19 | 1.21 | 3.95 | 0.91 |
| threshold_falling | w10u_k0.7 | -1.27 | 8.33 | 3.05 | 1.34 | 2.85 | 1.22 |
| threshold_falling | w20u_k0.6 | -1.69 | 7.37 | -1.53 | -2.52 | -1.68 | -2.58 |

### What each form leaves

The replica form fails: its stress set reads 1.724 V at ss_cold (start), over the 1.60 V that keeps the margin. A high rest would take the start's excess off the gate, but the pulse gates of the LO path rest low, and the pulse logic is chosen again after this step.

The falling form fails: its stress set reads 1.665 V at ss_cold (start), over the 1.60 V that keeps the margin, and its VB falls to 0.664 V at ff_hot, under VCM + 0.1 V. A weaker drop keeps VB above VCM + 0.1 V at ff_hot but gives the stress set back at ss_cold, because the subthreshold diode's VB falls by about 0.8 mV/K.

The threshold form fails: its stress set reads 1.770 V at ss_cold (start), over the 1.60 V that keeps the margin. Its VB rises with the supply, and a drop on the same diode is the threshold falling form.

The threshold_falling form holds the stress set, the off margin and the start bounds. Gain and IIP3 through the LO path are limited by the pulses of the LO path at 1.08 V, which this step leaves as they are; the pulse logic and the first stage are chosen again after it.

The threshold_steep form fails: its VB falls to 0.695 V at ff_cold, under VCM + 0.1 V. A longer drop or a shorter diode lowers VB further at ff_cold, 1.32 V, where it already lies under VCM + 0.1 V.

### Chosen form

Of the forms run through the LO path whose start holds its bounds, the one chosen has the greatest least margin over gain and IIP3 through the LO path, the stress set and the off margin, each in units of the margin it must keep, and on a tie the smaller feed current.

| Form | Gain (dB) | IIP3 (dBm) | Stress set (V) | Off margin (V) | Least margin | Feed current at ff_cold, 1.32 V (uA) |
|---|---|---|---|---|---|---|
| replica | -1.31 | 0.91 | 1.724 | 0.441 | -1.47 (vgs_max_v) | 8.2 |
| threshold_falling | -1.27 | 1.22 | 1.588 | 0.496 | -0.59 (iip3_dbm) | 29.3 |

The threshold_falling form is chosen, with its least margin on iip3_dbm (-0.59 of the margin it must keep). The sizes carry it at w10u_k0.7 with the network step's decoupling, and the switch point and LO path stay as the LO path step chose them.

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

The sizes carry a DC-block cap of 1.5 pF and the threshold_falling form of the section on VB forms (feed 12.5 um, diode 1/1 um in 1, drop 60 um, mirror 1.7/1 um in 1) with the decoupling of mos s2 0.25p and Cvb of 0.25 pF. The two DC-block caps take about 4000 um2 at twice their plate area at 1.5 fF/um2, and the VB network of mos s2 0.25p about 1571 um2 on the bases of the VB section, before the threshold_falling form replaced its feed and diode. The block's estimate is in docs/area.md.

