# Sizing of the mixer switches, their gate drive and the LO path

The chosen point (w10u_k0.7_replica) has switches of 20 um, each two units of 10 um in 8 fingers at 0.13 um, coupling caps of 121 fF for a coupling ratio k of 0.7, gate bias resistors of 23.1 kohm, and VB from the replica network, which gives 0.808 to 1.014 V over the corners. Its LO path is the candidate nand_mid of the section on the LO path. No combination of switch point and LO path holds every limit with its margin, and this is the best one found. Its least margin is on iip3_dbm (-0.96 of the margin it must keep).

The switch figures are from the schematic study core (benches/study/study_core.spice, four switch_quad cells with ideal coupling, bias and dc-block passives) with ideal 25% LO pulses of 25 ps edges, through the gain bench (benches/gain.sp), the two-tone bench (benches/iip3.sp) and the gate-stress bench (sizing/stress.sp). With ideal pulses the sweep would choose w20u_k0.7_replica, on an LO current estimated as 2.1 times the gate load. The LO path figures are from the same core driven by the LO path of each candidate (sizing/lo.sp, and the gain and two-tone benches with the LO path in place of the ideal pulses), and they replace that estimate. The command `make sizing` made the sweep's runs and `tclsh sizing/size_iq_mixer.tcl --lo` the LO path step's on the recorded sweep. Both record every run's figures in sizing/results.txt, and `tclsh sizing/size_iq_mixer.tcl --from sizing/results.txt` wrote this report and mixer/sizes.tcl and mixer/sizes.spice from that record.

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

| LO | Closed form | Ideal switches (dB) | Reference BLE thesis, Table 3 (dB) | Thesis less ideal (dB) |
|---|---|---|---|---|
| 50%, double-balanced (reference BLE thesis, Section 3.2) | 20 log10(2/pi) | -3.92 | -1.32 | +2.60 |
| 25% | 20 log10(2 sqrt 2/pi) | -0.91 | -1.32 | -0.41 |

The thesis's post-layout figure lies above the 50% ideal, which real switches cannot pass, and 0.41 dB under the 25% ideal, so it is a 25% figure, as its receiver's LO is (Section 5.3).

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
| w5u_k0.6_replica | 10 | 0.6 | 39 | 61.2 | -1.14 | 4.98 | 3.14 | 6.61 | 0.010 | 0.408 | 1.389 | 0.42 | 0.05 (iip3_dbm) |
| w5u_k0.6_tapped | 10 | 0.6 | 39 | 61.2 | -1.79 | -2.35 | -0.68 | 2.17 | -0.075 | 0.494 | 1.388 | 0.42 | -1.78 (iip3_dbm) |
| w5u_k0.6_divider | 10 | 0.6 | 39 | 61.2 | -4.03 | -6.04 | -2.11 | 2.48 | 0.082 | 0.336 | 1.340 | 0.42 | -3.01 (iip3_dbm) |
| w5u_k0.7_replica | 10 | 0.7 | 61 | 45.9 | -0.94 | 7.68 | 5.77 | 9.27 | -0.023 | 0.441 | 1.507 | 0.50 | 0.92 (iip3_dbm) |
| w5u_k0.7_tapped | 10 | 0.7 | 61 | 45.9 | -1.26 | 0.97 | 2.12 | 5.43 | -0.108 | 0.527 | 1.501 | 0.50 | -0.68 (iip3_dbm) |
| w5u_k0.7_divider | 10 | 0.7 | 61 | 45.9 | -1.68 | -2.86 | 0.87 | 5.73 | 0.049 | 0.369 | 1.457 | 0.50 | -1.95 (iip3_dbm) |
| w5u_k0.8_replica | 10 | 0.8 | 104 | 30.6 | -0.82 | 9.97 | 8.10 | 11.52 | -0.056 | 0.474 | 1.626 | 0.58 | 0.48 (vgs_max_v) |
| w5u_k0.8_tapped | 10 | 0.8 | 104 | 30.6 | -1.00 | 4.13 | 4.90 | 8.28 | -0.141 | 0.560 | 1.608 | 0.58 | 0.38 (iip3_dbm) |
| w5u_k0.8_divider | 10 | 0.8 | 104 | 30.6 | -1.09 | 1.34 | 3.87 | 8.54 | 0.016 | 0.402 | 1.575 | 0.58 | -0.55 (iip3_dbm) |
| w5u_k0.9_replica | 10 | 0.9 | 235 | 15.3 | -0.73 | 11.90 | 10.13 | 13.41 | -0.089 | 0.507 | 1.743 | 0.68 | -1.86 (vgs_max_v) |
| w5u_k0.9_tapped | 10 | 0.9 | 235 | 15.3 | -0.85 | 7.21 | 7.55 | 10.73 | -0.174 | 0.593 | 1.707 | 0.68 | -1.15 (vgs_max_v) |
| w5u_k0.9_divider | 10 | 0.9 | 235 | 15.3 | -0.90 | 4.44 | 6.80 | 10.95 | -0.017 | 0.435 | 1.690 | 0.68 | -0.81 (vgs_max_v) |
| w10u_k0.6_replica | 20 | 0.6 | 78 | 30.8 | -0.74 | 7.88 | 5.80 | 9.29 | 0.010 | 0.408 | 1.361 | 0.84 | 0.93 (iip3_dbm) |
| w10u_k0.6_tapped | 20 | 0.6 | 78 | 30.8 | -1.01 | -0.43 | 1.05 | 4.80 | -0.075 | 0.493 | 1.400 | 0.84 | -1.14 (iip3_dbm) |
| w10u_k0.6_divider | 20 | 0.6 | 78 | 30.8 | -1.75 | -5.46 | -0.71 | 5.16 | 0.082 | 0.336 | 1.318 | 0.84 | -2.82 (iip3_dbm) |
| w10u_k0.7_replica | 20 | 0.7 | 121 | 23.1 | -0.62 | 10.43 | 8.60 | 11.71 | -0.023 | 0.441 | 1.480 | 0.99 | 1.87 (iip3_dbm) |
| w10u_k0.7_tapped | 20 | 0.7 | 121 | 23.1 | -0.79 | 3.71 | 4.57 | 8.34 | -0.108 | 0.526 | 1.512 | 0.99 | 0.24 (iip3_dbm) |
| w10u_k0.7_divider | 20 | 0.7 | 121 | 23.1 | -0.94 | -0.43 | 2.96 | 8.64 | 0.049 | 0.369 | 1.436 | 0.99 | -1.14 (iip3_dbm) |
| w10u_k0.8_replica | 20 | 0.8 | 208 | 15.4 | -0.53 | 12.41 | 10.88 | 13.56 | -0.056 | 0.474 | 1.598 | 1.15 | 1.04 (vgs_max_v) |
| w10u_k0.8_tapped | 20 | 0.8 | 208 | 15.4 | -0.66 | 7.17 | 7.65 | 11.16 | -0.141 | 0.559 | 1.617 | 1.15 | 0.66 (vgs_max_v) |
| w10u_k0.8_divider | 20 | 0.8 | 208 | 15.4 | -0.71 | 4.42 | 6.40 | 11.41 | 0.016 | 0.402 | 1.552 | 1.15 | 0.47 (iip3_dbm) |
| w10u_k0.9_replica | 20 | 0.9 | 467 | 7.71 | -0.46 | 13.95 | 12.72 | 14.96 | -0.089 | 0.507 | 1.713 | 1.35 | -1.26 (vgs_max_v) |
| w10u_k0.9_tapped | 20 | 0.9 | 467 | 7.71 | -0.56 | 10.23 | 10.31 | 13.42 | -0.174 | 0.592 | 1.716 | 1.35 | -1.32 (vgs_max_v) |
| w10u_k0.9_divider | 20 | 0.9 | 467 | 7.71 | -0.60 | 7.05 | 9.38 | 13.60 | -0.017 | 0.435 | 1.666 | 1.35 | -0.33 (vgs_max_v) |
| w20u_k0.6_replica | 40 | 0.6 | 156 | 15.4 | -0.53 | 10.07 | 8.48 | 11.07 | 0.010 | 0.400 | 1.330 | 1.68 | 1.83 (iip3_dbm) |
| w20u_k0.6_tapped | 40 | 0.6 | 156 | 15.4 | -0.72 | 2.61 | 3.94 | 7.75 | -0.075 | 0.486 | 1.407 | 1.68 | -0.13 (iip3_dbm) |
| w20u_k0.6_divider | 40 | 0.6 | 156 | 15.4 | -1.02 | -3.76 | 1.85 | 8.09 | 0.082 | 0.328 | 1.292 | 1.68 | -2.25 (iip3_dbm) |
| w20u_k0.7_replica | 40 | 0.7 | 242 | 11.6 | -0.42 | 11.90 | 10.87 | 12.70 | -0.023 | 0.433 | 1.449 | 1.97 | 2.05 (lo_est_ma) |
| w20u_k0.7_tapped | 40 | 0.7 | 242 | 11.6 | -0.57 | 6.84 | 7.52 | 10.99 | -0.108 | 0.519 | 1.518 | 1.97 | 1.28 (iip3_dbm) |
| w20u_k0.7_divider | 40 | 0.7 | 242 | 11.6 | -0.68 | 2.34 | 5.88 | 11.25 | 0.049 | 0.361 | 1.409 | 1.97 | -0.22 (iip3_dbm) |
| w20u_k0.8_replica | 40 | 0.8 | 415 | 7.71 | -0.34 | 13.09 | 12.60 | 13.67 | -0.056 | 0.466 | 1.565 | 2.29 | 1.42 (lo_est_ma) |
| w20u_k0.8_tapped | 40 | 0.8 | 415 | 7.71 | -0.46 | 10.07 | 10.36 | 13.39 | -0.141 | 0.552 | 1.621 | 2.29 | 0.57 (vgs_max_v) |
| w20u_k0.8_divider | 40 | 0.8 | 415 | 7.71 | -0.51 | 6.96 | 9.16 | 13.54 | 0.016 | 0.394 | 1.524 | 2.29 | 1.32 (iip3_dbm) |
| w20u_k0.9_replica | 40 | 0.9 | 933 | 3.86 | -0.27 | 13.87 | 13.85 | 14.25 | -0.089 | 0.499 | 1.678 | 2.69 | -0.55 (vgs_max_v) |
| w20u_k0.9_tapped | 40 | 0.9 | 933 | 3.86 | -0.37 | 12.77 | 12.62 | 15.08 | -0.174 | 0.585 | 1.718 | 2.69 | -1.37 (vgs_max_v) |
| w20u_k0.9_divider | 40 | 0.9 | 933 | 3.86 | -0.41 | 8.09 | 11.69 | 15.11 | -0.017 | 0.427 | 1.635 | 2.69 | 0.29 (vgs_max_v) |

## Gate voltage with the largest RF input

Each figure is the largest gate-to-source or gate-to-drain voltage of any of the eight switches with a +2.68 dBm tone at 2.44 GHz from the 100 ohm source, read over a whole 25 ns beat of RF and LO. The steady runs start from the settled gate levels and read the beat after 24 LO periods. The start runs hold the pulse outputs at rest, high or low, for one LO period with every gate at VB, then run the LO for 48 periods and a beat, and read the whole run. The limit is 1.65 V, taken on the worse of steady and start with the pulse gates resting high.

| Point | ff_cold steady | ff_cold start, rest high | ff_cold start, rest low | ff_hot steady | ff_hot start, rest high |
|---|---|---|---|---|---|
| w5u_k0.6_replica | 1.389 | 1.359 | 1.488 | 1.284 | 1.313 |
| w5u_k0.6_tapped | 1.282 | 1.301 | 1.398 | 1.217 | 1.388 |
| w5u_k0.6_divider | 1.340 | 1.266 | 1.447 | 1.335 | 1.266 |
| w5u_k0.7_replica | 1.507 | 1.461 | 1.629 | 1.397 | 1.427 |
| w5u_k0.7_tapped | 1.397 | 1.416 | 1.538 | 1.329 | 1.501 |
| w5u_k0.7_divider | 1.457 | 1.355 | 1.588 | 1.450 | 1.363 |
| w5u_k0.8_replica | 1.626 | 1.518 | 1.773 | 1.510 | 1.533 |
| w5u_k0.8_tapped | 1.513 | 1.524 | 1.682 | 1.440 | 1.608 |
| w5u_k0.8_divider | 1.575 | 1.460 | 1.732 | 1.564 | 1.469 |
| w5u_k0.9_replica | 1.743 | 1.504 | 1.920 | 1.623 | 1.633 |
| w5u_k0.9_tapped | 1.632 | 1.626 | 1.828 | 1.550 | 1.707 |
| w5u_k0.9_divider | 1.690 | 1.561 | 1.879 | 1.678 | 1.569 |
| w10u_k0.6_replica | 1.361 | 1.303 | 1.458 | 1.256 | 1.327 |
| w10u_k0.6_tapped | 1.266 | 1.312 | 1.381 | 1.197 | 1.400 |
| w10u_k0.6_divider | 1.318 | 1.250 | 1.423 | 1.301 | 1.260 |
| w10u_k0.7_replica | 1.480 | 1.368 | 1.595 | 1.371 | 1.439 |
| w10u_k0.7_tapped | 1.381 | 1.426 | 1.521 | 1.310 | 1.512 |
| w10u_k0.7_divider | 1.436 | 1.364 | 1.562 | 1.417 | 1.371 |
| w10u_k0.8_replica | 1.598 | 1.411 | 1.733 | 1.484 | 1.544 |
| w10u_k0.8_tapped | 1.497 | 1.533 | 1.661 | 1.421 | 1.617 |
| w10u_k0.8_divider | 1.552 | 1.471 | 1.701 | 1.532 | 1.476 |
| w10u_k0.9_replica | 1.713 | 1.511 | 1.875 | 1.595 | 1.642 |
| w10u_k0.9_tapped | 1.613 | 1.633 | 1.802 | 1.530 | 1.716 |
| w10u_k0.9_divider | 1.666 | 1.571 | 1.842 | 1.644 | 1.574 |
| w20u_k0.6_replica | 1.330 | 1.204 | 1.419 | 1.226 | 1.330 |
| w20u_k0.6_tapped | 1.246 | 1.319 | 1.358 | 1.173 | 1.407 |
| w20u_k0.6_divider | 1.292 | 1.256 | 1.392 | 1.265 | 1.254 |
| w20u_k0.7_replica | 1.449 | 1.299 | 1.549 | 1.340 | 1.440 |
| w20u_k0.7_tapped | 1.360 | 1.431 | 1.493 | 1.285 | 1.518 |
| w20u_k0.7_divider | 1.409 | 1.368 | 1.525 | 1.380 | 1.364 |
| w20u_k0.8_replica | 1.565 | 1.404 | 1.682 | 1.451 | 1.543 |
| w20u_k0.8_tapped | 1.473 | 1.537 | 1.627 | 1.395 | 1.621 |
| w20u_k0.8_divider | 1.524 | 1.472 | 1.658 | 1.493 | 1.466 |
| w20u_k0.9_replica | 1.678 | 1.502 | 1.821 | 1.560 | 1.639 |
| w20u_k0.9_tapped | 1.585 | 1.636 | 1.763 | 1.501 | 1.718 |
| w20u_k0.9_divider | 1.635 | 1.570 | 1.795 | 1.603 | 1.563 |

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
| w5u_k0.8_divider | 26.1 | 20.9 | 0.286 | 0.298 | 0.58 |
| w5u_k0.9_replica | 26.1 | 23.5 | 0.350 | 0.367 | 0.68 |
| w5u_k0.9_tapped | 26.1 | 23.5 | 0.350 | 0.353 | 0.68 |
| w5u_k0.9_divider | 26.1 | 23.5 | 0.350 | 0.360 | 0.68 |
| w10u_k0.6_replica | 51.9 | 31.1 | 0.406 | 0.443 | 0.84 |
| w10u_k0.6_tapped | 51.9 | 31.1 | 0.406 | 0.428 | 0.84 |
| w10u_k0.6_divider | 51.9 | 31.1 | 0.406 | 0.435 | 0.84 |
| w10u_k0.7_replica | 51.9 | 36.3 | 0.481 | 0.520 | 0.99 |
| w10u_k0.7_tapped | 51.9 | 36.3 | 0.481 | 0.502 | 0.99 |
| w10u_k0.7_divider | 51.9 | 36.3 | 0.481 | 0.511 | 0.99 |
| w10u_k0.8_replica | 51.9 | 41.5 | 0.567 | 0.607 | 1.15 |
| w10u_k0.8_tapped | 51.9 | 41.5 | 0.567 | 0.583 | 1.15 |
| w10u_k0.8_divider | 51.9 | 41.5 | 0.567 | 0.595 | 1.15 |
| w10u_k0.9_replica | 51.9 | 46.7 | 0.696 | 0.731 | 1.35 |
| w10u_k0.9_tapped | 51.9 | 46.7 | 0.696 | 0.701 | 1.35 |
| w10u_k0.9_divider | 51.9 | 46.7 | 0.696 | 0.716 | 1.35 |
| w20u_k0.6_replica | 103.7 | 62.2 | 0.812 | 0.891 | 1.68 |
| w20u_k0.6_tapped | 103.7 | 62.2 | 0.812 | 0.860 | 1.68 |
| w20u_k0.6_divider | 103.7 | 62.2 | 0.812 | 0.876 | 1.68 |
| w20u_k0.7_replica | 103.7 | 72.6 | 0.962 | 1.047 | 1.97 |
| w20u_k0.7_tapped | 103.7 | 72.6 | 0.962 | 1.007 | 1.97 |
| w20u_k0.7_divider | 103.7 | 72.6 | 0.962 | 1.028 | 1.97 |
| w20u_k0.8_replica | 103.7 | 83.0 | 1.133 | 1.221 | 2.29 |
| w20u_k0.8_tapped | 103.7 | 83.0 | 1.133 | 1.169 | 2.29 |
| w20u_k0.8_divider | 103.7 | 83.0 | 1.133 | 1.195 | 2.29 |
| w20u_k0.9_replica | 103.7 | 93.3 | 1.391 | 1.466 | 2.69 |
| w20u_k0.9_tapped | 103.7 | 93.3 | 1.391 | 1.402 | 2.69 |
| w20u_k0.9_divider | 103.7 | 93.3 | 1.391 | 1.434 | 2.69 |

## Gain that the on-resistance predicts

Ideal switches of the chosen point's on-resistance at tt (65.30 ohm), with its coupling caps, bias resistors and VB at tt, give -0.370 dB on I and -0.370 dB on Q through the gain bench's source, load and window, from the direct integration of benches/study/ideal_exact.tcl. The study core reads -0.435 dB at tt, the lower of I and Q, so the switches lose 0.06 dB beyond their on-resistance at schematic level.

## Cross-checks

The off-state VGS of the sweep comes from the formula VB - 0.25 k VDD - VCM. At the chosen point it is -0.023 V at ff_hot, and the lowest gate voltage of the steady ff_hot run, less VCM, is -0.038 V, which also holds the RF tone's pull on the gates and the corner's own gate charge.

The gate load current of the chosen point is 0.481 mA from the formula above and 0.520 mA from the pulse sources of the steady ff_cold run, 7.5% apart. The formula takes the gate charge at tt.

## LO path

Four equal inverter chains buffer the four 50% inputs, and four equal pulse gates form the 25% phases from them, each from the two 50% phases that bound its pulse. Each pulse gate takes the input whose edge starts its pulse on the device next to its output (the top of a NAND2's nmos stack, the bottom of a NOR2's pmos stack) and the input that ends it on the device below, so that all four phases see the same stack. The start input's pull-up in a NAND2 (pull-down in a NOR2) only holds the output, because the end input has already turned the output over by the time the start input leaves, so it is drawn at the small hold width and loads its chain less. The chains invert once more than the gates need, so all four pulse outputs rest high while all four inputs are low: three stages before a NAND2 and inverter, four before a NOR2. The earlier gate-stress runs read a lower gate voltage from a high rest than from a low one.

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
| nor2 | nor2 | 4 | 1.0/2 | 2.2 | 2 | 4/16 | 1 | none | 6.29 |
| nand_small | nand2_inv | 3 | 1.5/3 | 1.41 | 2 | 4.5/4.5 | 1 | 6/9 | 9.52 |
| nand_mid | nand2_inv | 3 | 1.5/3 | 1.58 | 2 | 5/5 | 1 | 7/10.5 | 9.50 |
| nand_medium | nand2_inv | 3 | 1.5/3 | 1.73 | 2 | 6/6 | 1 | 8/12 | 9.46 |
| nand_large | nand2_inv | 3 | 1.5/3 | 2 | 2 | 8/8 | 1 | 11/16 | 9.46 |

The input capacitance is the charge that each 50% source delivers on its rising side over a period, over VDD, largest over the corners and points. Each candidate must stay within 10.0 fF, so that the ideal sources do not stand in for a drive that the chip will not have.

### Every combination at the corners

The duty is that of every phase by its mean and by its mid-supply crossings over the seven corners at 1.2 V. The phase error is taken at every corner at its own supply, and the supply current is the largest over all eleven runs, the VB feed included. The pulse peak is the lowest of the four phases at 1.08 V, where the gain and two-tone rows of ss_cold and ss_hot run. The least margin counts the ideal-pulse gain, IIP3, gate voltage and threshold margin of the point with these figures.

| Point | Candidate | Duty, lowest (%) | Duty, highest (%) | Phase error, largest (deg) | Supply current, largest (mA) | Pulse peak ss_cold (V) | Pulse peak ss_hot (V) | Least margin |
|---|---|---|---|---|---|---|---|---|
| w10u_k0.7_replica | nor2 | 22.7 | 30.5 | 0.05 | 4.14 | 0.88 | 0.90 | -2.27 (idd_ma) |
| w10u_k0.7_replica | nand_small | 23.9 | 27.5 | 0.03 | 2.53 | 0.74 | 0.76 | 0.95 (idd_ma) |
| w10u_k0.7_replica | nand_mid | 24.7 | 27.6 | 0.03 | 2.80 | 0.80 | 0.82 | 0.39 (idd_ma) |
| w10u_k0.7_replica | nand_medium | 25.3 | 27.9 | 0.03 | 3.13 | 0.92 | 0.92 | -0.26 (idd_ma) |
| w10u_k0.7_replica | nand_large | 25.7 | 27.8 | 0.03 | 3.88 | 1.01 | 1.00 | -1.77 (idd_ma) |
| w10u_k0.8_replica | nor2 | 22.3 | 30.6 | 0.05 | 4.21 | 0.84 | 0.86 | -2.41 (idd_ma) |
| w10u_k0.8_replica | nand_small | 23.4 | 27.5 | 0.03 | 2.61 | 0.70 | 0.72 | 0.77 (idd_ma) |
| w10u_k0.8_replica | nand_mid | 24.3 | 27.6 | 0.03 | 2.89 | 0.76 | 0.78 | 0.21 (idd_ma) |
| w10u_k0.8_replica | nand_medium | 25.0 | 28.0 | 0.03 | 3.22 | 0.87 | 0.88 | -0.44 (idd_ma) |
| w10u_k0.8_replica | nand_large | 25.5 | 27.9 | 0.03 | 3.97 | 0.97 | 0.97 | -1.93 (idd_ma) |
| w20u_k0.6_replica | nor2 | 20.4 | 30.1 | 0.05 | 4.42 | 0.71 | 0.74 | -2.84 (idd_ma) |
| w20u_k0.6_replica | nand_small | 21.1 | 26.8 | 0.04 | 2.84 | 0.60 | 0.61 | 0.31 (idd_ma) |
| w20u_k0.6_replica | nand_mid | 22.4 | 27.2 | 0.04 | 3.13 | 0.66 | 0.67 | -0.26 (idd_ma) |
| w20u_k0.6_replica | nand_medium | 23.9 | 27.7 | 0.04 | 3.46 | 0.76 | 0.77 | -0.92 (idd_ma) |
| w20u_k0.6_replica | nand_large | 24.8 | 27.7 | 0.04 | 4.20 | 0.86 | 0.87 | -2.39 (idd_ma) |
| w20u_k0.7_replica | nor2 | 19.5 | 29.8 | 0.06 | 4.52 | 0.65 | 0.69 | -3.05 (idd_ma) |
| w20u_k0.7_replica | nand_small | 20.1 | 26.5 | 0.04 | 2.98 | 0.55 | 0.57 | 0.03 (idd_ma) |
| w20u_k0.7_replica | nand_mid | 21.5 | 27.0 | 0.04 | 3.28 | 0.61 | 0.63 | -0.55 (idd_ma) |
| w20u_k0.7_replica | nand_medium | 23.2 | 27.7 | 0.04 | 3.61 | 0.71 | 0.72 | -1.23 (idd_ma) |
| w20u_k0.7_replica | nand_large | 24.3 | 27.8 | 0.04 | 4.36 | 0.81 | 0.82 | -2.71 (idd_ma) |
| w20u_k0.7_tapped | nor2 | 19.8 | 29.7 | 0.06 | 4.50 | 0.69 | 0.71 | -3.00 (idd_ma) |
| w20u_k0.7_tapped | nand_small | 20.4 | 26.5 | 0.05 | 2.94 | 0.58 | 0.58 | 0.13 (idd_ma) |
| w20u_k0.7_tapped | nand_mid | 21.7 | 27.0 | 0.05 | 3.23 | 0.65 | 0.64 | -0.46 (idd_ma) |
| w20u_k0.7_tapped | nand_medium | 23.4 | 27.6 | 0.04 | 3.56 | 0.75 | 0.74 | -1.13 (idd_ma) |
| w20u_k0.7_tapped | nand_large | 24.5 | 27.7 | 0.04 | 4.31 | 0.85 | 0.84 | -2.62 (idd_ma) |
| w20u_k0.8_replica | nor2 | 18.6 | 29.1 | 0.06 | 4.64 | 0.61 | 0.65 | -3.27 (idd_ma) |
| w20u_k0.8_replica | nand_small | 19.1 | 25.9 | 0.05 | 3.12 | 0.52 | 0.53 | -0.59 (duty_margin) |
| w20u_k0.8_replica | nand_mid | 20.5 | 26.7 | 0.05 | 3.43 | 0.57 | 0.59 | -0.85 (idd_ma) |
| w20u_k0.8_replica | nand_medium | 22.3 | 27.5 | 0.04 | 3.77 | 0.66 | 0.68 | -1.55 (idd_ma) |
| w20u_k0.8_replica | nand_large | 23.8 | 27.7 | 0.04 | 4.53 | 0.76 | 0.78 | -3.06 (idd_ma) |
| w20u_k0.8_divider | nor2 | 19.0 | 29.2 | 0.06 | 4.64 | 0.66 | 0.67 | -3.28 (idd_ma) |
| w20u_k0.8_divider | nand_small | 19.5 | 26.1 | 0.05 | 3.10 | 0.55 | 0.55 | -0.32 (duty_margin) |
| w20u_k0.8_divider | nand_mid | 20.9 | 26.8 | 0.04 | 3.40 | 0.61 | 0.61 | -0.81 (idd_ma) |
| w20u_k0.8_divider | nand_medium | 22.6 | 27.5 | 0.04 | 3.75 | 0.72 | 0.70 | -1.50 (idd_ma) |
| w20u_k0.8_divider | nand_large | 24.0 | 27.7 | 0.04 | 4.52 | 0.82 | 0.81 | -3.04 (idd_ma) |

### Screened combinations

The 4 combinations with the greatest least margin above run 40 mismatch samples at tt (the kit's mos_tt_mismatch section, seeds 1 to 40, one run each, settled for 8 LO periods), and the gain and two-tone benches with the LO path in place of the ideal pulses at tt, ss_cold, ss_hot. The chain delay is that of the chain on LOIN from its input to its output at mid-supply.

| Point | Candidate | Phase error, mean (deg) | Phase error, sigma (deg) | Mean plus 3 sigma (deg) | Chain delay sigma, rise/fall (ps) | Gain through the LO path (dB) | IIP3 through the LO path (dBm) | IIP3 with ideal pulses (dBm) |
|---|---|---|---|---|---|---|---|---|
| w10u_k0.7_replica | nand_small | -0.050 | 0.813 | 2.491 | 0.83/0.74 | -0.54/-0.88/-1.23 | 9.83/0.00/-1.33 | 11.71/10.43/8.60 |
| w10u_k0.8_replica | nand_small | -0.045 | 0.822 | 2.511 | 0.83/0.74 | -0.49/-0.83/-1.12 | 11.14/0.39/-1.08 | 13.56/12.41/10.88 |
| w10u_k0.7_replica | nand_mid | +0.057 | 0.792 | 2.434 | 0.82/0.98 | -0.53/-0.78/-1.03 | 10.09/1.94/0.12 | 11.71/10.43/8.60 |
| w20u_k0.6_replica | nand_small | -0.017 | 0.865 | 2.612 | 0.83/0.74 | -0.55/-1.13/-1.90 | 7.71/-4.92/-5.75 | 11.07/10.07/8.48 |

Gain and IIP3 are given at tt, ss_cold, ss_hot in that order, each the lower of I and Q.

### The chosen LO path at each corner

| Run | Supply (V) | Duty by mean, p0 to p3 (%) | Duty by crossings, p0 to p3 (%) | Peak, lowest (V) | Phase error (deg) | Supply current (mA) |
|---|---|---|---|---|---|---|
| tt | 1.2 | 25.9/25.9/25.9/25.9 | 26.6/26.6/26.6/26.6 | 1.23 | -0.027 | 2.408 |
| ss_cold | 1.08 | 18.9/18.9/18.9/18.9 | 21.6/21.6/21.6/21.7 | 0.80 | +0.007 | 1.831 |
| ss_cold | 1.2 | 25.6/25.6/25.6/25.6 | 26.6/26.5/26.6/26.6 | 1.21 | -0.014 | 2.324 |
| ss_hot | 1.08 | 19.0/19.0/19.0/19.1 | 21.2/21.2/21.2/21.2 | 0.82 | +0.007 | 1.815 |
| ss_hot | 1.2 | 24.9/24.9/24.9/24.9 | 26.1/26.1/26.1/26.1 | 1.16 | -0.016 | 2.257 |
| ff_cold | 1.32 | 26.3/26.3/26.2/26.3 | 26.7/26.7/26.7/26.7 | 1.37 | -0.016 | 2.805 |
| ff_cold | 1.2 | 26.2/26.2/26.2/26.2 | 26.7/26.7/26.7/26.7 | 1.25 | -0.031 | 2.526 |
| ff_hot | 1.32 | 26.4/26.4/26.4/26.4 | 26.9/26.9/26.9/26.9 | 1.35 | -0.030 | 2.797 |
| ff_hot | 1.2 | 26.3/26.3/26.3/26.3 | 26.8/26.7/26.7/26.8 | 1.23 | -0.039 | 2.505 |
| sf | 1.2 | 27.1/27.1/27.1/27.1 | 27.6/27.6/27.6/27.6 | 1.24 | -0.031 | 2.414 |
| fs | 1.2 | 24.7/24.7/24.7/24.7 | 25.6/25.5/25.6/25.6 | 1.21 | -0.024 | 2.399 |

### What the chosen combination misses

The chosen combination keeps less than its margin on iip3_dbm, idd_ma, phase_3sigma.

IIP3 through the LO path falls furthest at ss_cold and ss_hot, where the supply is 1.08 V and no candidate under 3 mA brings its pulses near VDD (the pulse peak columns above). The leading edge of each pulse runs through the NAND2's series nmos and the inverter's pmos, and the slow corners shorten it most. The next lever is a stronger leading edge at equal charge, the NAND2 skewed towards its nmos stack and the inverter towards its pmos with the duty centred again in the chain, before the switch width or k is raised.

The LO path's own switched charge is about three times that of the coupled gates (the part table below), so the current is set by the chains, pulse gates and inverters, and the next lever is their charge at equal edge rate.

The phase spread under mismatch comes mostly from the chains' first two stages (the spread table below), and the first stage is held at the 10 fF input bound. The next lever is fewer stages ahead of the pulse gates, two with the gates resting low, which the VB network study on LO start must then accept.

### Cross-checks of the LO path

At tt the two duty measures of the chosen LO path lie at most 0.68 points apart on any phase, within the one point that the cross-check allows. The mean counts the slow edges and the pulse top under VDD, which the crossings do not.

The supply current of the chosen combination at ff_cold is 2.805 mA in the lo deck and 2.503 mA from f VDD times the switched capacitance of every node, with the bias and VB feed currents (sizing/lo_charge.tcl), -10.8% apart against the 25% of the cross-check. Each device's gate and junction charge comes from one finger of it in the kit's model at the corner, the load from the coupling cap in series with the switch gates and the 15 fF route. The estimate leaves out the current that flows through both halves of a stage while it switches, which the lo deck holds. The first stage inputs (37.7 fF for the four) are charged by the LO sources and are not in either figure.

| Part | Estimate (mA) |
|---|---|
| chains, stage outputs and inputs after the first | 0.680 |
| pulse gates, inputs and inner nodes | 0.530 |
| inverters after the NAND2 | 0.617 |
| route and coupled switch gates | 0.651 |
| gate bias resistors, 0.75 k^2 VDD / Rb | 0.021 |
| VB feed | 0.004 |
| total | 2.503 |

The delay spread of the chain on LOIN over the 40 mismatch samples is 0.818 ps on its rising output and 0.977 ps on its falling one. From the kit's threshold spread alone (delvto_mm over the square root of each finger's area, fingers averaged by width) times each stage's delay sensitivity to the threshold of the device that drives the edge, found by shifting that device's gate by 10 mV each way (sizing/lo_spread.tcl), it is 0.653 and 0.743 ps, so the samples read 1.25 and 1.32 times the threshold figure, within the factor of 2 of the cross-check. The samples also hold the kit's mobility, width and length spreads, which the threshold figure leaves out.

| Stage | Threshold sigma, nmos/pmos (mV) | Rise, sensitivity to the driving device (ps/mV) | Fall, sensitivity to the driving device (ps/mV) |
|---|---|---|---|
| 1 | 8.83/3.52 | 0.0662 (pmos) | 0.0707 (nmos) |
| 2 | 7.03/2.80 | 0.0853 (nmos) | 0.0705 (pmos) |
| 3 | 5.58/2.23 | 0.0508 (pmos) | 0.0629 (nmos) |

## Chosen point and LO path

The chosen combination is the screened one whose least margin is greatest, each margin counted in units of the margin it must keep. On a tie the smaller supply current wins.

The pulse gates of the LO path rest high. At ff_cold the chosen point reads 1.480 V steady, 1.368 V from a start at a high rest and 1.595 V from a start at a low rest, all with ideal pulses.

| Figure | Value | Limit | Margin | Margin to keep |
|---|---|---|---|---|
| conversion gain through the LO path, worst of tt, ss_cold and ss_hot | -1.030 dB | at least -4 dB | 2.970 dB | 1.0 dB |
| IIP3 through the LO path, worst of tt, ss_cold and ss_hot | 0.118 dBm | at least 3 dBm | -2.882 dBm | 3.0 dBm |
| largest gate voltage with the +2.68 dBm tone, ff_cold and ff_hot, ideal pulses | 1.480 V | at most 1.65 V | 0.170 V | 0.05 V |
| threshold less off-state VGS at ff_hot | 0.441 V | at least 0 V | 0.441 V | 0.1 V |
| duty of every phase at 1.2 V, both measures, distance to 20 or 30% | 2.402 points | at least 0 points | 2.402 points | 1.5 points |
| I/Q phase error at every corner, largest magnitude | 0.031 deg | at most 2 deg | 1.969 deg | 0.5 deg |
| I/Q phase error over the mismatch samples at tt, magnitude of the mean plus 3 sigma | 2.434 deg | at most 2 deg | -0.434 deg | 0.5 deg |
| supply current of the LO path, largest over the corners | 2.805 mA | at most 3 mA | 0.195 mA | 0.5 mA |

