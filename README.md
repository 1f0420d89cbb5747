# SHELF

SHELF is a library of Magic Tcl layout generators for 2.4 GHz BLE receiver front ends on IHP SG13G2. It is meant to draw the structures that such front ends repeat: switch quads, tapered inverter chains, matched rppd arrays, cap_cmim arrays, p+ guard rings and grounded LO shields. Every generator is written. Each generator has a hand-written SPICE subcircuit beside it, and each cell is run through DRC, LVS and RC extraction as its own cell. The reference block that is to prove the library is the double-balanced passive I/Q down-conversion mixer of the reference BLE thesis, ported to sg13_lv_nmos at 1.2 V with an on-chip 25% LO. It is not assembled yet.

## Tools

| Tool | Use |
|---|---|
| Magic | runs the generators and writes .mag and GDS, extracts for LVS and RC |
| Netgen | LVS |
| KLayout, with its Python module | the kit's DRC deck and the layout read-back tests |
| ngspice | benches |
| patch | applies the planted test bugs to copies of the generators |
| tclsh with tcllib | test runner and post-processing |
| IHP SG13G2 kit under `$PDK_ROOT` | device generators, rule decks and models |
| `signoff` | the sign-off command of the machine |

`signoff` judges what the project has built and builds nothing. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason. The list is printed at the end of every test run. No release is cut while it holds a row, except a row that analysis and three recorded attempts show out of reach, which stays listed with its best figure.

## Commands

On a fresh machine:

    make          # every layout, netlist and view, built from source into build/
    make test     # own tests, then signoff run signoff/shelf.toml, then signoff/pending

`make passives` simulates the extracted rppd and cap_cmim arrays against the kit's formulas and rewrites docs/passives.md, and tests/passives.test runs the same check. It fails while a figure lies outside its limit, as that of cmim_array_min does now, and writes the report all the same. `make characterise` runs the longer characterisation benches, which are not part of the tests, and rewrites their tables under docs/. Its part `make characterise-lo` runs the LO chain and the pulse gate from their schematics and their extractions at tt, ss_cold and ff_cold and rewrites docs/lo-characterisation.md, in about 70 s on 4 cores. `make study` reruns the mixer benches on the study cores and rewrites docs/bench-study.md. `make area`, after `make signoff`, rewrites docs/area.md, the block-area estimate from signoff's cell areas and the sizes, and fails while the estimate lies over the project's 10000 um2 target, as it does now (release:miss:block_area).

`make test` fails when a test fails that is not listed in `tests/misses`, or when signoff ends in `SIGNOFF FAIL` or `SIGNOFF ERROR`. `.ci/run` installs what the run needs and calls `make test`.

## Cells

Each cell is drawn by a call in `cells/library.tcl` and builds to `build/mag/CELL.mag` and `build/gds/CELL.gds`.

| Cell | Generator call | Size |
|---|---|---|
| switch_quad | `shelf::switch_quad` with its defaults | 10 um switches |
| switch_quad_w20 | `w 10 nf 8` | 20 um switches |
| switch_quad_min | `w 0.3 nf 1 dummies 1 track 0.3` | 0.6 um switches |
| switch_quad_vb | `w 1.26 l 4 nf 1 dummies 1 track 0.3` | the VB decoupling, four 1.26 um fingers of 4 um gate on G (0.25 pF), drains, sources and VSS tied together in the block |
| rppd_array | `shelf::rppd_array` with its defaults | four 5.3 kohm bars |
| rppd_array_rb | `count 4 w 0.5 l 45.25 dummies 1` | four gate bias resistors of 23.12 kohm |
| rppd_array_rif | `count 4 w 0.5 l 39.11 dummies 1` | four IF bias resistors of 20 kohm |
| rppd_array_vb | `count 1 w 0.5 l 12.5 dummies 1` | the VB feed, 0.5 by 12.5 um |
| rppd_array_vbdrop | `count 1 w 0.5 l 60 dummies 1` | the VB drop of the threshold falling form, 0.5 by 60 um |
| cmim_array | `shelf::cmim_array` with its defaults | two caps of two 5 um units |
| cmim_array_cc | `unit 4.44 units 4 groups 4 rows 2 track 1 space 2.5` | four LO coupling caps of 121 fF |
| cmim_array_dc | `unit 15.76 units 4 groups 2 rows 2 track 2` | two RF DC-block caps of 1.5 pF |
| rppd_array_min | `count 1 w 0.5 l 0.5 dummies 1` | the smallest bar |
| cmim_array_min | `unit 2` | the default array with the smallest unit |
| guard_ring | `shelf::guard_ring` with its defaults | a closed p+ substrate tap ring, 10 by 10 um inside and 0.8 um wide, contacted and strapped on Metal1 all round |
| guard_ring_quad | `around switch_quad_w20 space 1 ring 0.5` | a 0.5 um ring 1 um round the drawn outline of the sized switch quad |
| guard_ring_min | `w 0.56 h 0.56 ring 0.3 pitch 0.34` | the smallest ring the generator draws |
| lo_shield | `shelf::lo_shield` with its defaults | a 50 um straight LO route, 0.5 um on Metal2, over a Metal1 plane, with 0.5 um side wires at 0.5 um spacing, tied at most every 5 um |
| lo_shield_bend | `points {0 0 20 0 20 15 40 15} layer Metal3` | a route with two bends on Metal3, side wires on Metal2 and Metal3 and stacked via1 and via2 ties |
| lo_shield_min | `points {0 0 10 0} width 0.2 spacing 0.21 side 0.2 pitch 0.82` | the smallest legal width, spacing, side wire and tie pitch |
| inverter_chain | `shelf::inverter_chain` with its defaults | three stages from a 0.5 um nmos, taper 3 |
| inverter_chain_lo | `stages 2 first 1.5 taper 2.99 ratio 2 finger 1.0` | one chain of the LO path, nmos of 1.5 and 4.5 um in 2 and 5 fingers |
| inverter_chain_min | `stages 1 first 0.15 ratio 1 finger 0.15` | one stage of 0.15 um devices, the smallest |
| pulse_gate | `shelf::pulse_gate` with its defaults, from mixer/sizes.tcl | the pulse gate of the LO path (nand_medium) |

The block sizes come from mixer/sizes.tcl (docs/sizing.md). Bar lengths and unit sides are set from the kit's model formulas, R = 260 ohm l / (w + 0.012 um) + 2 (35 ohm um) / w for rppd and C = 1.5 fF/um2 s^2 + 0.16 fF/um s for one cap_cmim unit of side s, and benches/passives/check.tcl (test passives-real-sizes) holds each within 1% of the sizing figure. The rppd subckt of the kit widens the bar by 6 nm and its model card by 6 nm more.

### switch_quad

Two matched nmos switches A and B, each split into two units placed ABBA in one row with one shared gate, so that the centroids of A and B coincide. Dummy fingers at both ends have every terminal on VSS, and a p+ substrate tap runs along the bottom. Drains and sources run on Metal2 tracks under the row, stacked as VSS, DA, DB, VSS, SB, SA and the tap, so that every signal track has one signal neighbour and one grounded one. Every drain and source strip runs down across all the tracks, and a grounded Metal1 fence stands between neighbouring units. Each fence stands 0.20 um from the strips of a unit. Beside a dummy it stands 0.22 um from the dummy's tie-down metal, which is wider than 0.3 um and so needs the wide-line space of M1.e, and the gap between a dummy and its unit is 0.62 um against 0.60 um between units. The mirrored units start on the other net, so each switch has as many drain strips as source strips. With these, A and B see the same wiring capacitance to within 1% in the extracted netlist (docs/quad-characterisation.md).

| Parameter | Default | Meaning |
|---|---|---|
| name | switch_quad | cell name |
| w | 5 | width of one unit in um, so each switch is 2 w wide |
| l | 0.13 | gate length in um |
| nf | 4 | fingers per unit |
| dummies | 2 | dummy fingers at each end |
| track | 0.6 | width of the Metal2 drain and source tracks in um |

| Port | Layer | Net |
|---|---|---|
| DA, SA | Metal2 | drain and source of switch A |
| DB, SB | Metal2 | drain and source of switch B |
| G | Metal1 | shared gate |
| VSS | Metal1 | substrate tap and dummies |

The kit deck checks M1.e as a shielded separation of Metal1 from its own wide part. A fence and a dummy stand on the tap, which is 0.4 um wide, so the floor of the notch between them is a wide edge that shields its two sides from the deck's check. tests/wide_notch.py therefore reads the Metal1 of every built cell for notches under 0.22 um beside a part wider than 0.3 um over a run of more than 1.0 um, with the rule values taken from the kit. tests/wide_notch.test also reads drawn notches just past and at each of the three values, one on a wide floor, and a quad with its dummy fences centred in a 0.60 um gap (tests/cases/wide_notch/fence_centred.patch), which must fail at (1.4, -2.145) and (13.6, -2.145).

The generator refuses a finger (w / nf) under 0.3 um or off the 10 nm grid, a length under 0.13 um or off the 10 nm grid, a finger count or dummy count that is not a whole number of at least one, a track under 0.3 um, and any missing or non-numeric value. The error names the parameter. The subcircuit in `cells/switch_quad.spice` takes the same parameters as defaults.

The extracted on-resistance of A is higher than that of B by 0.4 ohm in switch_quad and 0.7 ohm in switch_quad_w20, which is 1.1 to 2.1% of the 20 um switch over the corners and fails the 1% limit of the characterisation (docs/quad-characterisation.md, from `make characterise`). Extraction puts each port at the middle of its track, and the A units lie at the ends of the row, farther along the Metal2 tracks from that point. The strip resistances themselves cancel: the shallower drain track of A and its deeper source track differ from those of B by the same 0.38 ohm a strip in opposite directions (read from the resistors of build/extracted/switch_quad.spice). The mismatch therefore depends on where the block taps the tracks, and stays open, as release:miss:quad_ron_mismatch in signoff/pending, until the mixer core taps them.

### inverter_chain

A chain of CMOS inverters that grow by a fixed taper, as the LO path uses to drive the pulse gates. Stage k, counted from 0, has an nmos of first times taper to the power k and a pmos of ratio times that. Each device is split into fingers as the sizing's netlist splits it (`lo::device` in sizing/lo.tcl): ceil(width / finger) fingers, each the width over the finger count rounded to 10 nm. The drawn chain therefore matches the simulated one finger for finger.

The stages stand side by side between a Metal1 VSS rail at the bottom and a Metal1 VDD rail at the top, with the nmos under the pmos. Every stage has a p+ substrate tap under the VSS rail and an n+ well tap under the VDD rail. Sources run on Metal1 to the rails. Drains go up through Via1 to a Metal2 bar below the nmos and another above the pmos, and a Metal2 riser right of the stage joins the two bars and carries the output to the gate bar of the next stage. The nmos gates are contacted at their top and the pmos gates at their bottom, and one Metal1 bar covers both rows of gate contacts. Fingers under 0.3 um get the kit's dogbone diffusion under their contacts, which passes the kit deck down to 0.15 um (inverter_chain_min).

| Parameter | Default | Meaning |
|---|---|---|
| name | inverter_chain | cell name |
| stages | 3 | inverters in the chain |
| first | 0.5 | nmos width of the first stage in um |
| taper | 3 | width ratio of each stage to the one before |
| ratio | 2 | pmos width over nmos width |
| finger | 1.0 | widest finger in um |
| track | 0.3 | width of the Metal2 drain bars and risers in um |
| rail | 0.5 | height of the rails and their taps in um |

| Port | Layer | Net |
|---|---|---|
| IN | Metal1 | gate bar of the first stage |
| OUT | Metal2 | riser of the last stage |
| VDD | Metal1 | top rail, well taps and pmos sources |
| VSS | Metal1 | bottom rail, substrate taps and nmos sources |

The generator refuses a stage count that is not a whole number of at least one, a first width or finger under 0.15 um (the smallest sg13_lv_nmos and sg13_lv_pmos of the kit) or off the 10 nm grid, a taper under 1, a ratio that makes a pmos narrower than 0.15 um, a split into fingers under 0.15 um (a 0.31 um device in fingers of at most 0.15 um), a track or rail under 0.3 um or off the 10 nm grid, and any missing or non-numeric value. The error names the parameter.

The subcircuits in `cells/inverter_chain.spice`, `cells/inverter_chain_lo.spice` and `cells/inverter_chain_min.spice` hold the devices of their cells with one instance a finger, as extraction gives them, because the chain is no longer one formula once the fingers are rounded. Each finger carries an equal share of its device's diffusion areas and perimeters, as `lo::device` gives them, and the 0.15 um fingers of inverter_chain_min the 0.67 um diffusions of their dogbone contacts, as extraction reads them. Tests chain-spice-* hold each to its generator call, and tests chain-lo-sizes and chain-lo-devices hold inverter_chain_lo to mixer/sizes.tcl and to the `lo_chain` subcircuit of the sizing.

### rppd_array

A row of equal rppd bars of one width and length, with dummy bars at both ends and a p+ substrate tap ring around the row. Each bar is a straight rppd of the kit generator with square head contacts and Metal2 pads over both heads. The dummy bars have both heads strapped to the ring on Metal1. One EXTBlock rectangle covers every bar and its heads, 0.18 um beyond the poly, and the ring stands 0.5 um outside it.

| Parameter | Default | Meaning |
|---|---|---|
| name | rppd_array | cell name |
| count | 4 | resistors |
| w | 0.5 | bar width in um |
| l | 10 | bar length in um, between the heads |
| dummies | 1 | dummy bars at each end |

| Port | Layer | Net |
|---|---|---|
| R1A, R1B, ... | Metal2 | top and bottom end of resistor 1, and so on from the left |
| VSS | Metal1 | tap ring and dummy bars |

The generator refuses a width under 0.5 um or a length under 0.5 um (the shortest salicide block between the heads), either off the 10 nm grid, a count or dummy count that is not a whole number of at least one, and any missing or non-numeric value.

Three traps of the kit are handled in the generator. Magic writes rppd without EXTBlock (GDS 111/0), so the generator adds it as a mask hint, which Magic writes to the GDS. The bars are drawn with `bar 0`, which keeps square head contacts, as signoff's list of IHP traps asks (CntB.h1). A trial build with the generator's bar contacts also passed the kit deck, at 0.5 and 2 um bar widths. The Metal2 head pads of the kit generator are under the minimum Metal2 area and are enlarged to 0.4 um squares.

### cmim_array

Equal cap_cmim units in columns, each column holding `rows` units of one capacitor. Each capacitor fills a block of columns in the left half and the mirror of that block in the right half, so every capacitor has its centroid at the centre of the array, and a capacitor of a multi-capacitor array needs an even number of columns. The blocks nest, the first capacitor outermost. No routing runs between the rows. The units of a column share one Metal5 bottom plate, and TopMetal1 bridges join their top plates across the 1.8 um gap between the MIMs. Both plates leave at one end of the column, odd capacitors at the top and even ones at the bottom, so that neighbouring capacitors never share a row of tracks. The top plate drops through a TopMetal1 tab and a TopVia1 pad to Metal5, the bottom plate through a Metal5 lug, and Via4 and Metal4 stubs take both to one Metal3 track for each port outside that end. Columns of different capacitors stand `space` apart, and so does every track from the next. The units are drawn with `guard 0`, because a guard ring turns the kit's cap_cmim into a cap_rfcmim.

| Parameter | Default | Meaning |
|---|---|---|
| name | cmim_array | cell name |
| unit | 5 | side of one square unit in um |
| units | 2 | units in each capacitor |
| groups | 2 | capacitors |
| rows | 1 | units in each column |
| track | 0.3 | width of the tracks and stubs in um, which also sets the pads and via arrays |
| space | 0.6 | spacing in um between the plates of neighbouring columns of different capacitors, and between neighbouring tracks |

| Port | Layer | Net |
|---|---|---|
| PLUS1, PLUS2, ... | Metal3 | top plate (TopMetal1) of capacitor 1, and so on |
| MINUS1, MINUS2, ... | Metal3 | bottom plate (Metal5) of capacitor 1, and so on |

The generator refuses a unit under 2 um (the smallest the kit generator draws) or over 30 um, a unit, track or space off the 10 nm grid, a track under 0.3 um or too wide for its unit, a space under 0.6 um, a count of units, groups or rows that is not a whole number of at least one, rows that do not divide the units of a capacitor, an odd number of columns in a capacitor when there are two or more capacitors, and any missing or non-numeric value.

The space sets the coupling between capacitors, which docs/passives.md (from `make passives`) reads from every extracted array. In cmim_array_cc the coupling between any two of the four LO coupling caps must stay at or below 2 fF, and space 2.5 gives at most 1.56 fF (groups 3 and 4) in 2379 um2. Trial builds of the same cell read 2.20 fF at space 1.5, 1.82 fF at 2 and 1.38 fF at 3 um, in 1816, 2088 and 2688 um2. The two tracks of one capacitor also stand `space` apart, because the outer capacitors' tracks run longer than the inner ones' and add more capacitance between their own plates. At space 2.5 that wiring is 2.90 to 3.60 fF for the four groups, where an earlier trial with 0.5 um between a group's two tracks read 3.17 to 7.02 fF, a 3% spread between LO phases. These trials ran on the RC netlists from `make` while the space was chosen and are not kept in the repository.

The wiring sets the series resistance of each capacitor, which docs/passives.md gives at 2.4 GHz for every built array: 2.76 ohm for cmim_array_dc (1.5 pF) with its 2 um tracks and 8.64 ohm for cmim_array_cc with its 1 um tracks, where the bridges and the single drop of each column add to the plates' own resistance. cmim_array_dc with 1.5 um tracks read 4.07 ohm, over the 3.75 ohm that the DC-block step of the sizing assumed, so its tracks stay 2 um wide. cmim_array_dc takes 1.75 times its MIM area, within the 2 times that an array of 200 fF capacitors or more is held to. The coupling array's 4.44 um units cannot come near that, because the plate rims alone take 1.98 times the MIM area at the minimum pitch. Its extracted group holds 124.7 fF against the 121.1 fF of the sizing, because the extraction adds 3.6 fF of wiring capacitance between PLUS1 and MINUS1, so the core's benches on the extraction will see k about 1% higher than the sizing's schematic (0.706 against 0.700).

The capacitance of a group lies within 6% of 1.5 fF/um2 times its area in every built array except cmim_array_min, whose 2 um units hold 14.31 fF against 12.00 fF (docs/passives.md). The kit's edge term adds 5.3% at that size and the wiring between the plates about 14%, so the area figure misses the 10% of the check there. The case stays in as a listed miss and as release:miss:cmim_min_area_capacitance in signoff/pending.

### pulse_gate

The pulse gate of the LO path, a NAND2 of START and END followed by an inverter, so OUT is high while both inputs are high. The block places four, one for each phase, with the input whose edge starts the pulse on START and the one that ends it on END (docs/sizing.md). It is a block cell, so its generator and schematic are in mixer/. The START input drives the nmos next to the NAND2's output node (bar) and END the nmos below it, the order that the sizing simulated, and the START pmos is drawn at the small hold width because it only holds bar.

The nmos row and the pmos row face each other across a 1 um channel that holds the gate contacts of both rows. Metal1 lanes over the contacts, with a riser for each input where its two devices overlap, join the gates of END, of START and of bar. Sources run on Metal1 to a VSS rail over a p+ substrate tap at the bottom and a VDD rail over an n+ well tap at the top. Drains go through Via1 to Metal2 tracks just outside the rows, the stack node and the nmos side of bar below the nmos row and the pmos side of bar above the pmos row. Bar reaches the inverter's gate lane through the gaps beside the inverter. OUT is one Metal2 track along the inverter's nmos drains, one along its pmos drains and a Metal2 riser between them. In the RC extraction OUT carries 5.8 fF of wiring capacitance, 2.8 fF of it to VDD, 2.0 fF to VSS and 1.1 fF to bar, mostly between the inverter's drain and source strips. The cell is 12.3 by 5.7 um (69.98 um2).

| Parameter | Default | Meaning |
|---|---|---|
| name | pulse_gate | cell name |
| gate_n | 6 | width of each NAND2 nmos in um |
| gate_p | 6 | width of the END pmos in um |
| hold | 1 | width of the START pmos in um |
| final_n | 8 | width of the inverter nmos in um |
| final_p | 12 | width of the inverter pmos in um |
| finger | 1.0 | widest finger in um |

The defaults are read from mixer/sizes.tcl, and the generator refuses to load when that file holds another pulse logic than nand2_inv. Each device is split into fingers as `lo::device` in sizing/lo.tcl splits it: ceil(width / finger) fingers, each the width over the finger count rounded to 10 nm.

| Port | Layer | Net |
|---|---|---|
| START | Metal1 | riser of the START gates |
| END | Metal1 | gate lanes of the END devices |
| OUT | Metal2 | riser between the inverter's drain tracks |
| VDD | Metal1 | top rail, well tap and pmos sources |
| VSS | Metal1 | bottom rail, substrate tap and nmos sources |

The generator refuses a split into fingers under 0.3 um, a finger under 0.3 um or off the 10 nm grid, and any missing or non-numeric value, and the error names the parameter. Fingers under 0.3 um would take the kit's dogbone contacts, which this layout does not place.

The subcircuit in `mixer/pulse_gate.spice` holds the 39 fingers of the default cell, one instance a finger as extraction gives them. Each finger carries its share of the drawn diffusion, 0.34 um at the end of a device and half of the 0.38 um between two fingers. tests/pulse_gate.test holds the subcircuit to `lo_pulse` of the candidate that sizing/results.txt chooses, finger for finger, and reads the built GDS back with KLayout (tests/pulse_gate_readback.py): the finger count and width of each device, the START nmos next to bar, both taps and the port labels. It also reads damaged copies, among them one drawn with the stack upside down and ones with a finger or a tap deleted, which must fail.

## Mixer benches

The gain and two-tone benches are plain ngspice decks that instantiate the mixer core as `iq_mixer_core`, take the supply from `{vdd}` and print their figures through a tclsh post script, as `signoff` runs them. Until the core is laid out they run on schematic study cores, and `make study` writes their figures and cross-checks to docs/bench-study.md.

| Bench | Deck | Post | Figure |
|---|---|---|---|
| gain | benches/gain.sp | benches/post/gain.tcl | `cg_db`, I then Q: IF at 40 MHz over the RF pins at 2.44 GHz, one 25 ns window |
| two-tone | benches/iip3.sp | benches/post/iip3.tcl | `iip3_dbm`, I then Q: the worse of the two IM3 products at -20 dBm a tone, one 50 ns window |

Both decks include benches/mixer_drive.inc, which holds the LO pulses, the IF load, the start state of the coupled gates and their settling guard. A run whose gates are not settled before the window opens prints `failed` in place of its figures.

| Study core | File | Switches |
|---|---|---|
| study_core | benches/study/study_core.spice | four switch_quad instances, 20 um switches |
| ideal_core | benches/study/ideal_core.spice | linear conductances stepped by the gate, 40 ohm |
| cubic_core | benches/study/ideal_core.spice | the ideal switches behind a cubic with a +10 dBm intercept |

benches/study/ideal_exact.tcl integrates the ideal-switch circuit directly and gives the gain that the gain bench must read on ideal_core.

The study core takes VB from an ideal source by default (`vbform 0`), or from one of the networks that the block can make on chip from VDD: a replica of VCM plus the VGS of a diode-connected switch device (`vbform 1`), the same replica tapped by a divider (`vbform 2`), an rppd divider of VDD (`vbform 3`), or the replica with VB taken below it through an rppd drop that carries a mirrored copy of the diode current (`vbform 4`). Its parameter `mim` scales the MIM caps (coupling, DC block, an ideal Cvb) to a corner of the kit's cap_cmim.

## Sizing

`make sizing` runs `sizing/size_iq_mixer.tcl`, which sizes the switches, the coupling caps, the gate bias resistors, the VB network and the LO path on the study core, and writes the chosen sizes to `mixer/sizes.tcl` (for the layout script) and `mixer/sizes.spice` (for the schematic), with its report in docs/sizing.md. It first sweeps the switch points with ideal 25% pulses, then drives every point that still holds its margins through each LO path candidate (chains and pulse gates, at schematic level) and chooses the combination of point and LO path on the simulated figures. At the chosen point it then sweeps the DC-block cap, and starts the LO from rest with VB free for every VB network variant and both rest states of the pulse gates, and chooses the network and the rest state. It then compares VB forms over the whole supply range: VB of each form at every corner at 1.08, 1.2 and 1.32 V, the gate stress at ff_cold, ff_hot, ss_cold and ss_hot at 1.32 V with the MIM caps at their larger corner, IIP3 at 1.08 V with them at their smaller corner as well, and gate levels, gain and IIP3 through the chosen LO path, and the sizes carry the chosen form. `tclsh sizing/size_iq_mixer.tcl --lo` runs the LO path step and the steps after it again on the recorded sweep, `--checks` only the runs of the chosen combination, `--network` the DC-block, VB network and VB form steps, and `--forms` only the VB form step. None of these steps is part of the tests. Every run of the study and of the benches' run pool (`bench::simulate_all` in benches/study/bench.tcl) stops after a bound of accepted time points, four times its transient's span over its largest step plus 10000, and a run that reaches it fails with its deck's title line, because a run whose time step collapses would otherwise hold the whole study (docs/sizing.md). Every run's figures are recorded in `sizing/results.txt`, and the tests check that the committed sizes and report are what `tclsh sizing/size_iq_mixer.tcl --from sizing/results.txt` writes from that record.

| File | Contents |
|---|---|
| sizing/device.sp, sizing/device.tcl | on-resistance and gate charge of one switch, each with its cross-check |
| sizing/stress.sp, sizing/stress.tcl | largest gate-to-source or gate-to-drain voltage with the +2.68 dBm tone, steady and from LO start |
| sizing/lo.sp, sizing/lo.tcl | the LO path netlist of a candidate, and the deck and reader of its duty, phase error, supply current, pulse peak and input capacitance |
| sizing/lo_step.tcl | the LO path candidates, their runs at the corners, under mismatch and through the mixer benches, and the final choice |
| sizing/lo_charge.tcl | the supply current of an LO path from the switched charge of every node, the cross-check of the simulated current |
| sizing/lo_spread.tcl | the delay spread of a chain from the kit's threshold mismatch, the cross-check of the mismatch samples |
| sizing/choose.tcl | the limits, the margins that the chosen point must keep, and the choice |
| sizing/dcblock.tcl | the DC-block cap sweep at the chosen point, the input impedance at RF and the hand loss of the series divider |
| sizing/start.sp, sizing/start.tcl | LO start from rest with VB free: lowest and highest VB, settled VB, recovery time and feed current, and the hand dip |
| sizing/vb_step.tcl | the VB network variants (feed scale, Cvb as MIM or MOS), their starts at ss_cold, ff_cold and ff_hot, their area and the choice of each rest state |
| sizing/forms_step.tcl | the VB forms, their VB at every corner and supply, the stress set, start, benches with ideal pulses and through the LO path, the switch points run again, and the chosen form |
| sizing/vb_hand.tcl | VB of a form by hand from the kit's device and rppd models, and the gate stress by hand |
| sizing/area.tcl | docs/area.md, the block-area estimate from signoff's cell areas (`make area`, after `make signoff`) |

## Repository

| Folder | Contents |
|---|---|
| cells | generators (.tcl), their subcircuits (.spice) and the cell table |
| signoff | shelf.toml, the locked shelf.limits.toml and the pending list |
| tests | the test runner, cases written here, fixtures from elsewhere, fault patches |
| benches | testbench decks, their post-processing and the study cores |
| sizing | the sizing script, its decks and its record of runs |
| mixer | the sizes that the sizing script chose (generated), and the pulse gate cell that the block draws from them |
| docs | review table, CI run table and characterisation tables |
