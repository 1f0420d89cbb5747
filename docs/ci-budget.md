# CI run table

CI must end within 50 minutes on a 2-core machine (15 minutes on 8), and the signoff run of shelf.toml within 90 core-minutes over every corner, sample and fault. Every issue that adds runs prices them here from the report.json of its latest run.

## Runs

The signoff run holds no bench yet. Its checks are the kit's KLayout DRC deck, Magic extraction with Netgen LVS, and Magic RC extraction of the twenty-four cells: four switch quads, six rppd arrays, four cap_cmim arrays, three inverter chains, the pulse gate, three guard rings and three LO shields. The sixth rppd array, the VB drop of the threshold falling form, was added after the check times of the table below were taken, and with it the checks took 14.0, 8.7 and 10.3 s in the run of cc9c868 below. The guard rings and shields came after that.

| Check | Cells | Corners | At-points | Samples | Faults | Seconds in report.json |
|---|---|---|---|---|---|---|
| drc | the seventeen cells of signoff/shelf.toml | n/a | n/a | n/a | none | 13.3 |
| lvs | the same | n/a | n/a | n/a | none | 8.1 |
| pex | the same | n/a | n/a | n/a | none | 9.9 |
| spec | no bench yet | 7 listed | none | none | n/a | 0.0 |

## Own test runs

The own tests run the mixer benches on the schematic study cores (tests/mixer_bench.test), as many ngspice processes at once as there are cores, each on one thread. The seconds below are those of each run alone on one core of this machine, taken with the pool limited to one worker.

| Run | Bench | Core | Corner | Seconds |
|---|---|---|---|---|
| gain_tt, gain_ss_cold | gain | study_core | tt, ss_cold | 10.9, 10.4 |
| gain_leak, gain_leak_quarter | gain with a 2.4 GHz tone | study_core | tt | 10.0, 9.6 |
| gain_start_vb | gain, gates started at VB | study_core | tt | 9.4 |
| gain_ideal | gain | ideal_core | tt | 2.3 |
| iip3_tt, iip3_ss_cold | two-tone, -20 dBm | study_core | tt, ss_cold | 25.5, 25.8 |
| iip3_tt_low, iip3_ss_cold_low | two-tone, -25 dBm | study_core | tt, ss_cold | 23.5, 23.9 |
| iip3_tt_fine | two-tone, half step | study_core | tt | 46.1 |
| iip3_cubic, iip3_linear | two-tone | cubic_core, ideal_core | tt | 5.7, 5.1 |
| direct integration of ideal_core | benches/study/ideal_exact.tcl | | tt | 9.2 |

| sizing tests | tests/sizing.test, tests/sizing_device.test, tests/sizing_stress.test | study_core, ideal_core, one switch | tt, ff_cold | 0.9, 1.5, 8.4 (wall, whole file, 2 cores) |
| LO path reader | tests/lo.test, three lo decks (ideal pulses twice, the real path at tt) | study_core | tt | 16.0 (wall, whole file, 2 cores) |
| LO current cross-check | tests/lo_charge.test, one lo deck and two charge decks | study_core | ff_cold | 22.4 (wall, whole file, 2 cores) |
| chain spread cross-check | tests/lo_spread.test, twelve threshold-shift runs and twelve mismatch samples, one period each | study_core | tt | 38.4 (wall, whole file, 2 cores) |
| LO step and choice | tests/sizing_lo.test, planted records only | none | none | 0.1 (wall, whole file) |
| DC-block step | tests/sizing_dcblock.test, planted records and logs, one short gain run with the input impedance read | study_core | tt | 0.4 (wall, whole file, 2 cores) |
| VB start step | tests/sizing_start.test, planted waveforms and records, one short start run | study_core | tt | 5.0 (wall, whole file, 2 cores) |
| block area | tests/area.test, planted signoff reports | none | none | 1.7 (wall, whole file, 2 cores) |
| scratch folders | tests/scratch.test | none | none | 0.02 (wall, whole file) |
| passive arrays | tests/passives.test, one deck for each rppd and cap_cmim cell and the planted netlists | extracted cells | tt | 5.2 (whole file, one core) |
| coupling and area of the cap arrays | tests/coupling.test, planted netlists and layouts and the extracted cap arrays, no simulation | none | none | 1.8 (wall, whole file, 2 cores) |
| LO chain and pulse gate | tests/lo_cells.test, the chain bench on the schematic and one extracted LO path settled for 2 periods, both at tt | study_core, extracted cells | tt | 16 (wall, whole file, 2 cores) |
| run pool bound | tests/pool.test, two planted decks (an RC low pass run seven times and a ring whose step collapses, stopped at its bound of 10040 points) | none | none | 1.4 (wall, whole file, 2 cores) |
| unreadable sizing record | tests/record.test, sizing, lo, lo_spread, sizing_forms and scratch tests run in a copy with a planted record that does not read, so that no LO run starts | none | none | 1.0 (wall, whole file, 2 cores) |
| VB form step | tests/sizing_forms.test, planted logs and records and the committed record, no simulation | none | none | 0.2 (wall, whole file, 2 cores) |
| guard ring read-back | tests/ring_readback.test, the three ring cells and three damaged copies read with KLayout, the generator's refusals in one Magic run, and the planted logs of the ring's resistance reader | none | none | 4.0 (wall, whole file, 2 cores) |
| Metal1 wide-line notches | tests/wide_notch.test, the 24 cells and eight drawn notches read with KLayout, and one switch_quad built in Magic with the planted fence patch | none | none | 9.7 (wall, whole file, 2 cores) |
| LO shield read-back | tests/shield_readback.test, the three shield cells and 14 damaged copies read with KLayout, 26 refusals, and the two victim layouts drawn and extracted with Magic | none | none | 5.2 (wall, whole file, 2 cores) |
| VB and gate stress by hand | tests/vb_hand.test, planted logs, the kit's I-V and rppd runs of two forms at ss_cold and ss_hot, eight VB operating points and one gate-stress run at ss_cold and 1.32 V | study_core | ss_cold, ss_hot | 12.9 (wall, whole file, 2 cores) |

The generator tests (tests/generator.test, 233 cases of five generators in one Magic run) take 4.0 s. The read-backs take 6.9 s for the rppd and cap_cmim arrays with their 34 damaged copies (tests/passive_readback.test), 2.7 s for the inverter chains with 11 (tests/chain_readback.test), 2.2 s for the pulse gate with 8 and one drawn with its stack swapped (tests/pulse_gate.test) and 1.8 s for the switch quads with 9 (tests/readback.test), each whole file on two cores.

The LO path step is not part of CI either. Its tests read the record and run the lo deck only in the short forms of the table above.

The sweep, the LO path step and the DC-block and VB network steps of the record of this step were run as two commands on 8 cores shared with other jobs: `tclsh sizing/size_iq_mixer.tcl` (432 sweep runs, then 220 corner runs, 160 mismatch samples, 24 mixer runs through the LO path and the check runs) from 04:27 to 05:51, and `--network` on its record (60 DC-block runs, 4 MOS cap runs, 99 LO starts of 600 ns and 8 gate-stress runs) from 05:52 to 06:17. None of them is part of CI.

The sizing tests read the committed record of the sweep and run only short decks: the device decks at tt and ss_cold (about 0.2 s each), four ideal-core gate-stress runs and one study-core run at ff_cold (about 5 s). The sweep itself (36 points of 12 runs each) is not part of CI.

That is 218 core-seconds of simulation in the mixer bench runs, and about 14 more in the sizing tests. A two-tone run on the study core takes 25 s against the budget of one core-minute for each bench and corner on the extracted block, and the extracted core will be slower, so the budget is to be priced again on its netlist. `make study` runs the same set and two more two-tone runs, and is not part of CI.

## Whole CI run

| Step | Command | Wall time on 2 cores (s) | CPU time (s) |
|---|---|---|---|
| layouts | `make layouts` | 5.4 | 5.4 |
| extracted netlists | `make netlists` | 21.4 | 21.7 |
| own tests (444 cases) | `tclsh tests/run.tcl` | 201.2 | 297.6 |
| signoff | `signoff run signoff/shelf.toml` | 17.0 | 28.4 |
| whole | `.ci/run` on a fresh clone with an empty HOME | 230.2 | 330.7 |
| whole, with the LO path tests (623 cases) | `.ci/run` on a fresh clone with an empty HOME | 282.8 | 418.6 |
| whole, with the DC-block, VB start and area tests (751 cases) | `.ci/run` on a fresh clone with an empty HOME | 362.0 | 517.5 |
| whole, with the packed cap arrays, the inverter chains and the pulse gate (1070 cases) | `.ci/run` on a fresh clone with an empty HOME | 271.3 | 412.5 |
| whole, c70bafd again, beside the next row (1072 cases) | `.ci/run` on a fresh clone with an empty HOME | 648.9 | 922.1 |
| whole, with the study repairs and the run pool bound (1104 cases) | `.ci/run` on a fresh clone with an empty HOME | 621.5 | 931.0 |
| whole, caf7d10 again, beside the next row (1108 cases) | `.ci/run` on a fresh clone with an empty HOME | 351.4 | 489.0 |
| whole, with the VB form step and the VB drop array (1197 cases) | `.ci/run` on a fresh clone with an empty HOME | 363.4 | 511.4 |
| whole, with the guard ring and LO shield cells (1316 cases) | `.ci/run` on a fresh clone with an empty HOME | 471.5 | 654.6 |

The first whole run is that of commit 78f2d41 on this machine, pinned to two cores with `taskset -c 0,1`. The step times come from the same clone, cleaned and run again step by step on the same two cores, and the check times from the report.json of that signoff step. The row with the LO path tests is the whole run of commit ec6174a, and the row with the DC-block, VB start and area tests that of commit 60862a2, each pinned the same way, the first with the machine's other six cores busy and the second with them idle; their steps were not timed apart. In the run of 60862a2 signoff's report.json gives 14.5 s for drc, 8.3 s for lvs and 9.1 s for pex. The own-test step took longer alone than inside the whole run, so the wall time still varies by about a quarter from run to run here. The last row is the whole run of commit b7a3ba0 pinned the same way with the other six cores idle, and its report.json gives the drc, lvs and pex times of the table above. It took less wall time than the run before it although it holds more cases; its steps were not timed apart, so the difference is not traced to one of them. The whole run then used about 9% of the 50-minute budget.

The last two rows were run later, side by side on this machine, c70bafd pinned to cores 2 and 3 and 1553af8 to cores 4 and 5, each from a fresh clone with an empty HOME. The machine ran about 2.4 times slower than on the day of b7a3ba0 (the unchanged drc check took 34 s in both reports, against 13.3 s), so the two rows are priced against each other and not against the rows above. The study repairs add 32 cases and about 9 s of CPU time. Two other whole runs of 1553af8 on cores 0 and 1 took 673 and 693 s. The whole run now uses about 21% of the 50-minute budget on this machine. The commit after 1553af8 moves the once-only setup of the test files into tests/run.tcl and adds tests/once.test, four cases without simulation.

The VB form step is not part of CI. `tclsh sizing/size_iq_mixer.tcl --forms` on the committed record (21 operating points of the five VB forms, 20 hand-figure runs, 104 gate-stress runs, 104 ideal-pulse bench runs, 15 LO starts, 126 LO path runs and 24 bench runs through the LO path) took 54 min on 8 cores shared with other jobs.

The last two rows were run side by side from fresh clones with an empty HOME, caf7d10 pinned to cores 2 and 3 and cc9c868 to cores 0 and 1. The machine ran about as fast as on the day of b7a3ba0 (drc 13.9 and 14.0 s). The VB form step adds 89 cases, 12 s of wall time and 22 s of CPU time, most of it the kit runs of tests/vb_hand.test, and the drop array adds about 2 s to signoff. The whole run uses about 12% of the 50-minute budget.

The row with the guard ring and LO shield cells is the whole run of 28547a7 alone on cores 0 and 1, with drc, lvs and pex at 17, 14 and 14 s. A run of 318c72d on the same cores earlier the same evening took 376.3 s with drc at 18 s, so the six cells and their 119 cases add about 95 s of wall time, most of it in building, extracting and judging the six cells and in the own tests' Magic and KLayout runs. The whole run uses about 16% of the 50-minute budget.

`make characterise-lo` is not part of CI either. Its 16 ngspice runs of the LO chain and the pulse gate, on their schematics and extractions at three corners, took 68 s on 4 cores.

`make characterise` is not part of CI. Its 42 ngspice runs of the switch quad took 8 s on one core.
