# Topology and supply filter study

The decoder uses a five-stage path. Each address pin drives a literal driver directly, and the complement pin of the same bit drives the literal of the other sense. A NAND3 predecode gate and a line driver follow, then the NAND3 row gate and the wordline driver. The predecode gates have their pull-ups widened by 1.6, the row gates keep theirs at 1, and the 17 Metal2 tracks of the line field sit at 0.63 um space. The logic runs from `vdd_int`, which a 70 pF filter holds up behind a 114 ohm `rppd` resistor, for an 8 ns time constant. The filter's PMOS capacitors take 1,900 um2 under MIM, and MIM alone makes up the rest, so that the block meets the leakage stretch row on the study netlist (section Filter candidates). The rated access rate is 200 MHz.

| item | choice |
|---|---|
| path | literal driver (inverter), predecode NAND3, line driver, row NAND3, wordline driver |
| first stage | 8 minimum inverters on each pin, 14.3 fF at TT and 15.1 fF at FF |
| pull-up skew | 1.6 in the predecode gates, 1.0 in the row gates |
| row gate inputs | `en` next to `vss`, the high-group line in the middle, the low-group line next to the output |
| line field | 17 Metal2 tracks, 0.20 um wide at 0.63 um space, in the order L0 L3 L5 L6 L1 L2 L4 L7, `en`, H0 H3 H5 H6 H1 H2 H4 H7 |
| filter capacitor | 70 pF: 1,900 um2 of PMOS capacitors with MIM over them and 29,082 um2 of MIM alone, drawn as two halves of 35 pF (`emprow_filter_half`) |
| filter resistor | `rppd`, 10 um wide, 114 ohm at TT, drawn as two halves of 228.6 ohm |
| rated access rate | 200 MHz |
| address skew between the groups | below 50 ps |

`sizing/rowdec6.tcl` takes this topology as its default and writes the stage sizes into `sizing/rowdec6_wl32.tcl`. The stage sizes are 8, 3.59, 12.28, 1.87 and 5.99 minimum inverters in the low group, and 8, 3.34, 10.68, 1.87 and 5.99 in the high group.

With the filter of 100 pF of PMOS that the study chose first, the design gives 519 ps at SS on the `delay` bench's transitions (run `kit/c100_r80`), and a change between lines on neighbouring tracks gives 524 ps with the ideal filter (run `transition/to27`). With the 70 pF filter chosen by leakage and area it gives 525.2 ps (run `filter/c70/delay-ss`), 12% inside the 600 ps limit but 3% above the 510 ps design target. The droop increase is at most 5.7% with either filter, inside the 12% target at every corner, and the glitch is at most 0.7% of `vdd` at 30 ps of skew with the first filter. The attempts on the delay target are listed under Topologies.

Every figure below names its run, a folder under `build/study/runs/` that `make study` wrote at the working tree of issue 16, after the Metal2 line at the track space took Magic's extracted figure (Sizing, section Known misses). The runs of section Filter candidates are folders under `build/study/filter/` that `make study-filter` wrote at the working tree of issue 17. `study/results.md` holds every table, generated from those runs by `study/report.py`. All runs are on schematic netlists with the wiring estimate, so none of them includes the layout's own parasitics, except those of section Extracted decoder at SS, which were run on the extracted decoder outside the repository.

## Netlists and benches

`study/decoder.tcl` types out the whole decoder as one flat netlist from a sizes file of `sizing/rowdec6.tcl`. It holds the twelve literal drivers, both predecoders, the `en` buffer, all 64 rows and the line field, with every gate typed out as kit devices of the sized widths. The supply filter sits between the `vdd` pin and `vdd_int`, and the logic runs from `vdd_int`.

Each predecoded line and `en` have a Metal2 track of their own. No two lines of one group that differ in one bit sit side by side. Each track has a node at every pair of rows, a series resistor between nodes, a coupling capacitor to its neighbour where the neighbour runs beside it, and the fringe of a lone edge where it does not. The line drivers sit at mid-height, so a low-group line runs both ways from its driver to rows j and j + 56, and a high-group line runs one way to its eight rows. The capacitances per um come from `sizing/sg13g2.tcl` through `emprow::sizing::track_wire`, at the track space of the sizes file, so a low-group line carries 26.7 fF at SS. The literal lines are 20 um long with four taps.

`study/write.tcl` writes one run folder per bench and corner, with the deck, its corner lines and a copy of the kit's `.spiceinit` with one thread. `study/run.sh` runs one folder and keeps the `name = value` lines of the measures. A failed measure, an ngspice error or a run that prints nothing fails the run. The prototype decks of the chosen settings are committed in `benches/study/`, and `make check` runs each of them once at TT with the chosen filter.

| bench | figures | stimulus |
|---|---|---|
| `delay` | `delay_ps`, `delay_rise_ps`, `delay_fall_ps`, `wl_rise_ps`, `wl_fall_ps`, `access_charge_pc`, `sag_mv`, `rest_drop_mv`, `vdd_int_min_v` | 16 accesses alternating addresses 0 and 63 every 5 ns, then 0 to 63, 0 to 1 and 0 to 8, each one way and back |
| `glitch` | `glitch_pct` | 0 to 9 and 0 to 63 and back, one group of pins 30 ps ahead of the other, in both orders |
| `droop` | `delay_increase_pct`, `increase_200` to `increase_2000` | the train throughout, with the 120 mA aggressor on four of its accesses from 0 to 63 |
| `droop_rail` | the same | the `droop` deck with the address drivers on an ideal supply |

Every address pin is driven by an inverter of four minimum sizes (Wn 1.2 um, Wp 2.4 um) from a 30 ps ramp, on the node that feeds the block. Delay is timed at half of the corner's `vdd` from the pin and from its complement, to the far end of `wl32`, and the longer of the two is kept, because the two pins of a bit need not cross half of `vdd` together on a drooping supply. The rising selected wordline and the falling deselected one are both timed, and `delay_ps` is the larger. Slew is 10% to 90% at the far end. Rows that a bench watches carry the full `wl32`, and every other row carries `wl32_lumped`.

The access charge is the charge that the `vdd` pin delivers over one period around the 0 to 63 access. The sag is the drop of `vdd_int` during that access below its level just before it. The resting drop is the distance of `vdd_int` from `vdd` just before that access, after the train has run for 80 ns (ten time constants of the chosen filter).

In the `droop` deck a 1 ohm resistor feeds the block and the address drivers from an ideal source, and the aggressor draws 120 mA through it for 2 ns, with 100 ps edges. The address edge comes 0.2, 1.0, 1.8 and 2.0 ns after the droop starts, on accesses eight periods apart. Each drooped access is compared with the same access two periods earlier, after the rail has recovered for six periods, and `delay_increase_pct` is the largest increase. `droop_rail` moves the address drivers to an ideal supply, so its figure is the rail term alone, and the difference between the two decks is the input term. With the aggressor set to zero, the kit filter's `droop` and `droop_rail` decks give increases of at most 0.08% at every corner (runs `check/no_aggressor`), and the study's report fails if one passes 0.1%.

Two ngspice 45 stops had to be worked round. Two runs whose stop time sat on the 20 ps step grid ended with "timestep too small" at the stop time, so every deck now stops 7 ps past the grid. The ideal supply of the address drivers in `droop_rail` stopped the TT run the same way at 221 ns, in the middle of the run, so it now has 10 mohm in series. The runs of `make study` below have both the stop margin and the resistor, and all of them finished.

## Topologies

Each topology was sized by `sizing/rowdec6.tcl` with the options shown and simulated with an ideal filter of 100 pF and 80 ohm (runs `topology/NAME`). The estimate is the sizing script's, for the slower group at SS. The droop column is the `droop` deck, so it holds the rail and the input terms together.

| topology | options | charge at SS, pC | estimate at SS, ps | delay TT / SS / FF, ps | rise / fall at SS, ps | slew TT / SS / FF, ps | glitch TT / SS / FF, % | droop TT / SS / FF, % |
|---|---|---|---|---|---|---|---|---|
| reference | `-first 1 -buffer 1 -skew 1 -row_skew 1 -space 0.21` | 0.55 | 874 | 507 / 805 / 333 | 755 / 805 | 126 / 190 / 88 | 0.9 / 0.3 / 3.7 | 10.2 / 13.3 / 8.0 |
| first8 | `-first 8 -buffer 1 -skew 1 -row_skew 1 -space 0.21` | 1.52 | 617 | 374 / 586 / 250 | 545 / 586 | 92 / 138 / 67 | 3.6 / 0.8 / 17.5 | 11.8 / 14.9 / 9.6 |
| first8_skew | `-first 8 -buffer 1 -skew 0.6 -row_skew 0.6 -space 0.21` | 1.40 | 628 | 460 / 718 / 305 | 514 / 718 | 93 / 140 / 67 | 96.3 / 89.9 / 97.3 | 12.2 / 15.5 / 9.8 |
| first8_split | `-first 8 -buffer 1 -skew 1.3 -row_skew 0.6 -space 0.63` | 1.38 | 586 | 383 / 597 / 257 | 504 / 597 | 87 / 130 / 64 | 2.8 / 0.5 / 23.0 | 12.0 / 15.3 / 9.7 |
| five_skew | `-first 8 -buffer 0 -skew 0.6 -row_skew 0.6 -space 0.42` | 0.51 | 608 | 453 / 703 / 300 | 472 / 703 | 104 / 161 / 75 | 87.9 / 59.6 / 91.4 | 5.2 / 6.3 / 3.6 |
| five_split | `-first 8 -buffer 0 -skew 1.3 -row_skew 0.6 -space 0.63` | 0.58 | 585 | 378 / 587 / 251 | 488 / 587 | 99 / 153 / 70 | 0.6 / 0.3 / 3.7 | 5.2 / 6.2 / 3.7 |
| five_nand2 | `-first 8 -buffer 0 -row nand2 -skew 1.3 -row_skew 0.6 -space 0.63` | 0.56 | 568 | 371 / 578 / 248 | 488 / 578 | 95 / 146 / 68 | 3.0 / 0.5 / 13.9 | 5.5 / 6.4 / 3.7 |
| five (chosen) | `-first 8 -buffer 0 -skew 1.6 -row_skew 1.0 -space 0.63` | 0.61 | 586 | 328 / 518 / 222 | 518 / 512 | 97 / 144 / 69 | 0.3 / 0.1 / 0.7 | 5.1 / 6.2 / 3.7 |

The reference sizing misses the limit by a third. A first stage of 8 minimum inverters, within the 16 fF pin budget, brings the SS delay to 586 ps, but the input buffer of 8 and literal drivers of 24 nearly triple the access charge. Without skew the fast literal lines also let the 30 ps of pin skew through, and the glitch reaches 17.5% at FF. The six-stage paths lose 12 to 15% under droop at SS, against about 6% for the five-stage ones with the same filter. Those runs did not separate the rail and input terms.

The skew works on the two edges in opposite ways. The rising selected wordline is pulled down through the NMOS stacks of both NAND gates, and the falling deselected wordline is pulled up through their PMOS devices. On a one-bit address change the old predecode gate and the old row gate each have a single PMOS turned on, so that edge is slowest on a one-bit change, and the `delay` bench times 0 to 1 and 0 to 8 for that reason. A pull-up skew below 1 (`first8_skew`, `five_skew`) speeds the rise but lets the old line fall late while the new one rises early, so that a third row is decoded for a moment and the glitch reaches 60 to 97% of `vdd`. A split skew of 1.3 and 0.6 keeps the glitch low but leaves the fall at 587 ps. A skew of 1.6 in the predecode gates and 1.0 in the row gate brings the two edges within 6 ps of each other.

Leaving out the input buffer costs nothing in delay against the six-stage path with the same first stage, skews and track space (597 ps for `first8_split`, 587 ps for `five_split`), and it cuts the access charge from 1.38 to 0.58 pC, because the pins' first stage is the literal driver of 8 and no longer a literal driver of about 22 behind the buffer. That more than halves the filter capacitance that a given sag needs. A NAND2 row gate with `en` moved into the high group's predecode gate, a NAND4 (`five_nand2`), gains 9 ps at SS against `five_split` but glitches 13.9% at FF.

### Attempts on the 510 ps target

The design target is 510 ps at SS with the filter's own sag. It is not reached on the schematic with the wiring estimate. Each attempt is a run of the `delay` bench at SS.

| attempt | what was changed | delay at SS |
|---|---|---|
| 1 | first stage of 8 in the six-stage path, no skew (`topology/first8`) | 586 ps, glitch 17.5% at FF |
| 2 | five stages, skew 1.3 and 0.6, tracks at 0.63 um (`topology/five_split`) | 587 ps, set by the falling wordline |
| 3 | five stages, skew 1.6 and 1.0 (`topology/five`, `filter/c200_r40`) | 518 ps with 100 pF, 511.9 ps with 200 pF and 40 ohm |
| 4 | the topology of attempt 3 with the tracks at 0.84 um, sized before the sizing credited skewed gates with their stronger pull-up, unfiltered, after a train of two accesses (exploratory run outside `make study`) | 504 ps, against 509 ps at 0.63 um in the same run |

The best figure is 511.9 ps on the bench's own transitions, and the neighbouring-track change of 0 to 27 adds about 6 ps to each of them (see Transition classes). The `delay` row of the specification keeps 13% of margin at SS. Attempt 4 suggests that wider tracks and the larger filter together would reach the target on the schematic, at 3.6 um more width of the line field and another 7,300 um2 of capacitor. The row stays open in `signoff/pending` with the best figure, because the target applies to the extracted decoder and the layout's own parasitics will add to every figure here.

## Supply filter

Each filter was simulated on the chosen topology (runs `filter/NAME`). The hand values in parentheses are the sag Q/C and the resting drop Q x f x R, with Q the access charge of the SS run. Area and leakage are those of PMOS capacitors of 10 x 5 um with MIM over the same area, from the TT figures of `study/filter_devices.tcl` (12.25 fF/um2 of PMOS at the rail's bias, 1.51 fF/um2 of MIM, 0.078 nA/um2 of PMOS gate leakage).

| filter | C pF | R ohm | tau ns | access MHz | sag SS mV (Q/C) | rest drop SS mV (QfR) | delay TT / SS / FF ps | droop % TT / SS / FF | worst droop | rail term % TT / SS / FF | area um2 | PMOS leakage TT nA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| c100_r120 | 100 | 120 | 12.0 | 200 | 5.0 (6.1) | 12.2 (14.6) | 330 / 523 / 224 | 3.5 / 4.2 / 2.5 | 4.2 at SS | not run | 7300 | 566 |
| c100_r40 | 100 | 40 | 4.0 | 200 | 5.0 (6.1) | 2.7 (4.9) | 327 / 513 / 221 | 9.2 / 11.0 / 6.8 | 11.0 at SS | not run | 7300 | 566 |
| c100_r80 | 100 | 80 | 8.0 | 200 | 5.0 (6.1) | 7.4 (9.8) | 328 / 518 / 222 | 5.1 / 6.2 / 3.7 | 6.2 at SS | 4.9 / 6.0 / 4.0 | 7300 | 566 |
| c100_r80_f100 | 100 | 80 | 8.0 | 100 | 5.4 (6.2) | 2.7 (5.0) | 327 / 514 / 221 | 5.3 / 6.2 / 4.1 | 6.2 at SS | not run | 7300 | 566 |
| c200_r40 | 200 | 40 | 8.0 | 200 | 2.5 (3.1) | 3.7 (4.9) | 327 / 512 / 220 | 5.1 / 6.1 / 3.7 | 6.1 at SS | not run | 14550 | 1129 |
| c25_r320 | 25 | 320 | 8.0 | 200 | 18.5 (23.8) | 29.4 (38.2) | 350 / 558 / 237 | 5.1 / 6.2 / 3.6 | 6.2 at SS | not run | 1850 | 144 |
| c50_r160 | 50 | 160 | 8.0 | 200 | 9.8 (12.1) | 14.8 (19.4) | 335 / 531 / 227 | 5.1 / 6.2 / 3.6 | 6.2 at SS | not run | 3650 | 283 |
| none | none | 0 | 0 | 200 | 0.0 | 0.0 | 326 / 509 / 219 | 26.8 / 34.2 / 20.5 | 34.2 at SS | 26.6 / 34.1 / 20.3 | 0 | 0 |

The capacitance is set by the sag and the resting drop together, and the time constant by the droop. The sag stays under the 20 mV budget from 50 pF upward (13.8 mV at FF), and at 25 pF it is 26.3 mV at FF. A small capacitor behind the large resistor that keeps 8 ns pays in resting drop, 29 mV at SS with 25 pF, which costs 40 ps against the chosen filter. Above 100 pF the delay gains 6 ps while the area and the leakage double. At 8 ns the droop increase is 5.1%, 6.2% and 3.7% at TT, SS and FF. Halving the time constant raises it to 11.0% at SS, which leaves little of the 12% target, and 12 ns lowers it to 4.2% at the cost of 12 mV of resting drop. Without a filter it is 26.8%, 34.2% and 20.5%, as the planning study found.

With the 8 ns filter of 100 pF the simulated sag lies 13%, 18% and 10% below Q/C at TT, SS and FF (run `filter/c100_r80`). The charge of one access is drawn in well under a nanosecond, so the resistor returns only a little of it during the access, and the capacitance of the logic's own nodes on `vdd_int` adds to the filter's. The simulated resting drop lies about 25% below Q x f x R at SS, because it is read just before an access, at the top of the ripple, while Q x f x R is the mean drop.

`tests/test_study.py` holds both on the committed `delay` deck with the kit filter at TT, SS and FF on every CI run: the sag within 0.70 to 1.00 of Q/C and the resting drop within 0.65 to 1.00 of Q x f x R, with R and C worked out from the kit devices in the deck's netlist and the corner's figures in `study/filter_devices.tcl`, and f from the deck's period, so that half or twice either figure fails. In the `make check` run at the working tree of issue 16 the sag came out at 0.868, 0.820 and 0.892 of Q/C and the resting drop at 0.764, 0.783 and 0.746 of Q x f x R at TT, SS and FF, so no corner is a known miss.

The rail term is nearly the whole droop increase. With the address drivers on an ideal supply (`droop_rail`) the increase is 4.9%, 6.0% and 4.0% against 5.1%, 6.2% and 3.7% with them on the drooping node (run `filter/c100_r80`), so the input term lies between -0.3% and 0.2%. In the five-stage path the complement pin of a bit drives the literal driver of the other sense, and the runs do not show which of the two pins' edges sets the small input term.

The resistor is an `rppd`, because its resistance moves by +12% at SS and -10% at FF (`study/filter_devices.tcl`), against +48% and -31% for `rsil`, whose temperature coefficient is 3100 ppm/K. With the PMOS and MIM spread of the same file, the time constant works out at about 7.3 ns at FF and 8.7 ns at SS. At 100 MHz the resting drop falls from 7.4 to 2.7 mV at SS (run `filter/c100_r80_f100`), which gains 4 ps, so the rating of 200 MHz costs little.

The filter chosen first takes 7,300 um2 and leaks about 570 nA at TT in its PMOS capacitors, which alone is past the 200 nA stretch row of the specification. Section Filter candidates replaces it. The stretch row gates nothing. A filter of MIM alone would meet it, at 66,000 um2 for the same 100 pF. A 50 pF filter halves the area and the leakage at a cost of 13 ps at SS, and a 25 pF filter, which leaks 144 nA, misses the sag budget. The datasheet will state the filter's area and leakage apart from the logic's (`todo:datasheet`).

## First filter of kit devices

The chosen design with the filter of kit devices that the study chose first (`rppd` of 80 ohm, 100 pF of PMOS capacitors with MIM over them) gives these figures (run `kit/c100_r80`, and at wider skew the runs `kit/skew40`, `kit/skew50` and `kit/skew60`).

| run | TT | SS | FF |
|---|---|---|---|
| delay, ps | 328 | 519 | 222 |
| wordline rise, ps | 97 | 144 | 69 |
| wordline fall, ps | 85 | 130 | 62 |
| sag of vdd_int in one access, mV | 6.0 | 5.1 | 6.9 |
| resting drop at 200 MHz, mV | 8.5 | 8.5 | 8.5 |
| lowest vdd_int of the delay run, V | 1.185 | 1.066 | 1.304 |
| access charge, pC | 0.70 | 0.61 | 0.79 |
| glitch at 30 ps skew, % | 0.3 | 0.1 | 0.7 |
| glitch at 40 ps skew, % | 0.5 | 0.2 | 1.9 |
| glitch at 50 ps skew, % | 0.8 | 0.2 | 10.8 |
| glitch at 60 ps skew, % | 1.7 | 0.3 | 35.0 |
| droop increase, % | 5.0 | 5.7 | 4.0 |
| droop increase, drivers on an ideal supply, % | 4.8 | 5.5 | 4.2 |

The glitch at FF passes 10% between 40 and 50 ps of skew between the address groups, so the datasheet must state a skew below 50 ps, and the `glitch` bench will run at that skew (`todo:bench-glitch`). The second review's limit of about 62 ps was measured on a slower path at TT. The resting drop is 8.5 mV at every corner, because the `rppd` resistance and the access charge move in opposite directions.

## Filter candidates

The first filter leaks three times what the leakage stretch row allows, so the filter was chosen again from candidates of kit devices by leakage and area. `make study-filter` runs them on the chosen topology and writes `study/candidates.md`. Each candidate's resistor is set for 8 ns at TT from the TT capacitance of its devices (12.25 fF/um2 of PMOS at the rail's bias and 1.508 fF/um2 of MIM, `study/filter_devices.tcl`). `c100_pmos` is the first filter. `c50` and `c70` hold 1,900 um2 of PMOS under MIM, whose own leakage stays under 150 nA at TT, and make up the rest of 50 or 70 pF with MIM alone. `mim` holds no PMOS. MIM over PMOS adds no area. The leakage is a DC operating point at TT with address 0 selected and `en` high (runs `filter/NAME/leakage-tt`), in which a copy of the filter sits alone on its own supply, so the logic's share is the difference. The wordlines carry no load in that deck, so the array's own gate leakage is not counted.

The candidates first ran at the working tree of issue 17 on the decoder with one gate of each size. They have since run again on the decoder in the layout's form (below), with every gate split and folded as it is drawn and `c70` built as the two drawn halves (runs under `build/study/filter/` of `make study-filter` at the working tree of issue 18):

| candidate | C pF (TT) | R ohm | PMOS um2 | MIM alone um2 | area um2 | delay SS ps | droop % TT / SS / FF | sag mV TT / SS / FF | resting drop SS mV | filter leakage TT nA | block leakage TT nA | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `c100_pmos` | 100.4 | 80.0 | 7,300 | 0 | 7,300 | 512.7 | 5.1 / 5.9 / 4.1 | 5.8 / 4.9 / 6.7 | 8.1 | 566.2 | 599.5 | leakage |
| `c50` | 50.0 | 160.0 | 1,900 | 15,821 | 17,721 | 519.2 | 5.2 / 5.6 / 4.4 | 11.4 / 9.1 / 13.9 | 16.6 | 147.4 | 180.7 | none |
| `c70` (the drawn halves) | 70.0 | 114.3 | 1,914 | 28,959 | 30,872 | 514.6 | 5.2 / 5.4 / 4.5 | 8.2 / 6.5 / 10.3 | 12.0 | 148.8 | 182.1 | none |
| `mim` | 40.0 | 200.0 | 0 | 26,528 | 26,528 | 525.7 | 5.2 / 5.3 / 4.6 | 14.1 / 10.6 / 18.3 | 21.0 | 0.0 | 33.3 | none |

The first runs gave, in the same order, 519.4, 533.6, 525.2 and 540.6 ps at SS, and `c50` and `mim` then missed the delay row. The drawn form is 6.7 to 14.9 ps faster. Splitting each gate into copies costs about 17 ps at SS, and the two-finger devices of the drawn cells win back about 28 ps (`c70` with every `ng=2` set back to 1 gave 542.4 ps in a run outside `make study-filter`).

These runs were made on the drawn form of issue 18, whose predecode gates and line drivers were split into three chains and whose `en` buffer into eight. The drawn form now follows the compact front end, with each predecode gate whole, the low group's line driver as three copies of 4.095 and the `en` buffer's second stage as five copies of 8.509, as the layout draws them. `make study-filter` has not been run again on it.

A candidate must meet the binding rows with the design targets: a delay at SS of at most 533 ps, a droop increase of at most 12% and a sag of at most 20 mV at every corner. No filter reaches the 510 ps target on the schematic, so for this choice the delay row reads as at most 15 ps above the 518 ps of the first filter. Among the candidates that meet the binding rows, those that keep the block's leakage within the 200 nA stretch row come first, then the smallest area.

`c70` was chosen on the first runs, 70 pF behind 114 ohm, and it is the filter that is drawn. It meets every row, and the block leaks 182.1 nA at TT, of which 148.8 nA is in the PMOS capacitors and 33.3 nA in the logic. On the first runs `c50` leaked the same in 13,261 um2 less, but its 160 ohm gave 533.6 ps, 0.6 ps past the delay row. `mim` leaks only the logic's 33.3 nA, but the 200 ohm that 40 pF needs for 8 ns gives 21.0 mV of resting drop. All candidates have the same time constant, so the droop increase stays between 4.1 and 5.9%, and what separates them is the resting drop of the larger resistor. The capacitance of `mim` was found with the `delay` deck at FF, where the sag is largest, at 30, 35, 40 and 45 pF of MIM alone (runs `filter/search/cNN`). The sag came out at 23.9, 20.8, 18.3 and 16.4 mV, and 40 pF is the smallest within 20 mV.

On the drawn form every candidate meets the 533 ps row, so `study/candidates.md` now names `c50`, the smallest of those within the leakage row. The drawn filter stays `c70` for now. The extracted decoder already fails the specification's 600 ps at SS with `c70` (section With the compact front end), and `c50` is 4.6 ps slower on the schematic and drops 4.6 mV more at rest, so the choice waits for the `delay` bench on the extracted decoder (`todo:filter-choice`). The two halves of `c50` would hold about 13,200 um2 less of capacitor area.

The filter is drawn as two halves, one at each end of the row column, each with half the capacitance and twice the resistance (`emprow_filter_half`, README, section Supply filter). At the row column's width of 24.865 um a half is 744.2 um tall (18,505 um2), because the spine, the `vss` strap and the margins take 4 um of the width. The two halves make the decoder's column about 1.8 mm tall, against about 330 um of rows, predecoders and `en` buffer. On its extracted netlist a half gives 230.97 ohm, 35.40 pF and 73.97 nA of leakage at TT, 257.77 ohm and 37.23 pF at SS, and 207.07 ohm and 33.45 pF at FF, within 1.2% of the hand values of 228.6 ohm, 35.0 pF and 74.2 nA at TT (the `signoff run` at f089642, `filter` bench).

## Extracted decoder at SS

The study's prototype `delay` deck was run once on `emprow_rowdec6` as the sign-off extracts it, with resistance and capacitance, at SS on one core (run `delay_ss` outside the repository, at the working tree of issue 18, with the chosen 70 pF filter as drawn). A wrapper gave the extracted subcircuit the study netlist's port order.

| figure | schematic, first filter (run `filter/c100_pmos/delay-ss`) | schematic, chosen filter (run `filter/c70/delay-ss`) | extracted, chosen filter (run `delay_ss`) |
|---|---|---|---|
| delay, ps | 519.4 | 525.2 | 638.8 |
| delay to the rising wordline, ps | 519.4 | 525.2 | 635.1 |
| delay to the falling wordline, ps | 512.4 | 514.2 | 638.8 |
| wordline rise, ps | 144.3 | 148.0 | 146.3 |
| wordline fall, ps | 130.5 | 131.4 | 139.6 |
| access charge, pC | 0.61 | 0.61 | 0.71 |
| sag of `vdd_int` in one access, mV | 5.1 | 6.8 | 12.9 |
| resting drop at 200 MHz, mV | 8.5 | 12.4 | 14.8 |
| lowest `vdd_int`, V | not tabulated | 1.061 | 1.052 |
| run time on one core, s | 76 | 95 | 3,561 |

The schematic columns are the first runs of `make study-filter`, on the decoder with one gate of each size. On the layout's form, which matches the decoder's schematic device by device, `c70` gives 514.6 ps at SS (511.5 ps to the rising and 514.6 ps to the falling wordline) and a wordline rise of 140.1 ps (run `filter/c70/delay-ss` at the working tree of issue 18), so the layout's parasitics add 124.2 ps to the same circuit.

The first assembly of the extracted decoder missed the specification's 600 ps at SS by 38.8 ps, 22% above the first schematic runs with the same filter, and there the falling wordline was the later edge. The wordline edges stay within 7% of the schematic's, so nearly all of the added delay lies ahead of the wordline driver, on the predecoded lines and `en`. The access charge grows by 17% with the wiring, and the sag and resting drop with it. Their wiring, from the extracted netlist as the sum of every capacitor on each net's pieces, is several times the sizing's estimate (160 um of track for a low line, 80 um for a high line and 160 um for `en`, at 0.1502 fF/um at TT):

| net | estimate, fF | extracted, fF | where the layout adds it |
|---|---|---|---|
| low-group line | 24.0 | 74.6 to 83.7 | the track runs the whole 330 um column, which the front end in the middle makes twice the 160 um assumed, plus a Via1 drop and Metal2 hop in each of its eight rows and the Metal4 returns of its three driver chains |
| high-group line | 12.0 | 72.2 to 86.8 | every track runs the whole column, although a high line feeds only its eight rows, so 250 um or more of each is unused stub |
| `en_line` | 24.0 | 207.3 | the whole column and a hop into every one of the 64 rows |
| wordline inside the decoder | none | 1.0 | the short Metal2 from the driver to the right edge |
| address pin | none | 2.8 | the pin's Metal1 under the line field |

The delay figure is worse than the `delay` bench of the sign-off will be in one respect: the bench's transitions are still those of the prototype deck (0 to 63, 0 to 1 and 0 to 8), not yet the worst class found on the extracted netlist. The largest lever left is the high-group tracks, which can stop past their last row, and the ordering of the front end and the rows, which sets the length of the low lines and `en`. The run took 59 minutes on one core with ngspice's default solver, Sparse 1.3, against 95 s for the same deck on the schematic. The same deck on the same extracted netlist with `.option klu` took 231 s on one core (run `delay_klu`, outside the repository, at the working tree of issue 18) and gave 637.6 ps (634.2 ps to the rising and 637.6 ps to the falling wordline), wordline edges of 146.3 and 139.2 ps, 0.71 pC, 12.9 mV of sag and 14.8 mV of resting drop, within 1.2 ps and 0.4 mV of the Sparse run. Even with KLU the deck is past the architecture's 120 s for one extracted bench run, so the extracted benches must start from the resting level and run short, as design review T2 asks.

### With the compact front end

The same deck with `.option klu` was run once more at SS on one core, on `emprow_rowdec6` as the `signoff run` at bd2d433 extracted it (run `delay_ss_klu`, outside the repository). There the predecoders and the `en` buffer are drawn whole and stand left of the line field in a span of 78.9 um between rows 31 and 32, in place of the 185 um of the first assembly, and every track still runs the whole column.

| figure | first assembly (run `delay_klu`) | compact front end (run `delay_ss_klu`) |
|---|---|---|
| delay, ps | 637.6 | 590.3 |
| delay to the rising wordline, ps | 634.2 | 590.3 |
| delay to the falling wordline, ps | 637.6 | 574.3 |
| wordline rise, ps | 146.3 | 144.8 |
| wordline fall, ps | 139.2 | 139.7 |
| access charge, pC | 0.71 | 0.59 |
| sag of `vdd_int` in one access, mV | 12.9 | 12.8 |
| resting drop at 200 MHz, mV | 14.8 | 12.4 |
| lowest `vdd_int`, V | 1.052 | 1.055 |
| run time on one core, s | 231 | 250 |

The extracted wiring, from the same netlist as the sum of every capacitor on each net's pieces, is 60.5 to 68.8 fF on the low-group lines, 57.0 to 70.2 fF on the high-group lines and 195.2 fF on `en_line`. Each literal carries 9.1 to 12.5 fF and each address pin 1.6 to 2.8 fF.

On the deck's own changes (0 to 63, 0 to 1 and 0 to 8) the decoder comes within 600 ps by 9.7 ps, and the rising wordline is again the later edge. A change that swaps neighbouring tracks in both groups, such as 14 to 49, fails the specification's row at SS on the same extracted decoder: in both groups the line that falls and the line that rises sit on neighbouring tracks, every track runs the whole column, and each rising line is slowed by its neighbour switching the other way along its full length. The deck does not time that class, and no sign-off bench times the delay yet (`emprow:spec:delay` in `signoff/pending`). The run took 250 s while the sign-off and the tests ran on other cores, past the 120 s budget for one extracted bench run.

## Transition classes and the halved driver

The `delay` bench times 0 to 63, 0 to 1 and 0 to 8. The other classes of the design review were run alone at SS with the ideal 100 pF filter (runs `transition/toN`).

| transition | changes | rise, ps | fall, ps |
|---|---|---|---|
| 0 to 63, 0 to 1 and 0 to 8 (the `delay` bench) | every bit, and one bit of each group alone | 518 | 512 |
| 0 to 7 | all bits of the low group | 502 | 411 |
| 0 to 56 | all bits of the high group | 506 | 428 |
| 0 to 9 | one bit of each group | 507 | 442 |
| 0 to 27 | lines on neighbouring tracks swap in both groups | 524 | 380 |

The change from 0 to 27 is the worst found, 6 ps above the `delay` bench's set, because the old and the new line of each group sit on neighbouring tracks and switch in opposite directions. The prototype `delay` deck does not time it. The transitions of the sign-off bench will be chosen on the extracted netlist (`todo:sweep`, `todo:bench-delay`), and this class must be among them.

Halving the wordline driver, as the planted fault of design review R3 will do, gives these delays (run `fault/driver_halved` against `filter/c100_r80`). The hand value is tp0 x h / 2 with the last stage's effort h = 3.20 from `sizing/rowdec6_wl32.tcl`. The second simulation is the short deck of `study/driver.tcl` (runs `fault/driver_short`): the low group's line driver on its loaded line, the row gate and the wordline driver on `wl32`, at full and at half width from one shaped edge, timed from the row gate's input.

| corner | delay, ps | halved, ps | added, ps | short deck added, ps | short deck / study | tp0 x h / 2, ps | hand / study |
|---|---|---|---|---|---|---|---|
| TT | 328 | 342 | 13.4 | 12.4 | 0.92 | 23.6 | 1.76 |
| SS | 518 | 537 | 19.0 | 23.7 | 1.25 | 37.3 | 1.97 |
| FF | 222 | 229 | 7.0 | 8.4 | 1.20 | 15.6 | 2.23 |

The two simulations agree within 15% at TT. At SS and FF the short deck adds 25% and 20% more, because the whole path's worse edge moves from the rising wordline to the falling one when the driver is halved. At SS the full path rises in 518 ps and falls in 512 ps, and halving the driver adds 16.0 ps to the rise and 25.2 ps to the fall, so the worse edge goes from 518 to 537 ps, 19.0 ps more. The short deck gives the worse edge's own added delay, 23.7 ps, within 6% of the study's 25.2 ps on the fall. `study/report.py` fails the study when a ratio lies more than 15% from 1 and is not a listed known miss, or lies outside the band of its known miss. The two at SS and FF are listed at 1.23 and 1.18, each within 0.05.

The simulations add about half of the hand value, which is listed as a known miss at every corner (1.76 within 0.1 at TT, 1.94 within 0.12 at SS, 2.2 within 0.12 at FF). The short deck's held chain, which gives the halved driver the input edge of the full one, splits the added delay in two (`study/results.md`, section Wordline driver halved). The doubled load costs the last stage about 0.77 tp0 x h, not tp0 x h, because no stage after it sees its slower edge, while the row gate, whose load halves, gives back about tp0 x h / 2 (1.02 to 1.09 times it). The hand value counts the whole tp0 x h as the cost, so it comes out at nearly twice the difference of the two.

The faulted decoder still meets the 600 ps row by a wide margin. The 19 ps that it adds at SS is 3.7%, past the 3% guard band of a datasheet goal, so only the goal can catch it, with 0.7% to spare. The fault's entry on `spec:delay` will stay in `signoff/pending`, as design review R3 foresees.

## Design review of the five-stage path

Leaving out the input buffer changes the stage count, so every finding of Design review of the architecture was read again against the five-stage path, and four new cases were added. Findings that concern parts not built yet keep their open rows in `signoff/pending`.

| id | what the change does to it | covered by |
|---|---|---|
| R1 | The pins' first stage is the literal driver of 8, where the six-stage path with the same first stage drives literal drivers of about 22 behind the buffer. The access charge falls from 1.38 to 0.58 pC at SS with the same skews. | the charge and sag of every topology and filter |
| R2 | A drooping pin now drives the literal driver directly, with no buffer to restore its level. The input term comes out between -0.3% and 0.2%. | `filter/c100_r80` and `kit/c100_r80`, `droop` against `droop_rail` |
| R3 | The wordline driver is stage 5. Halving it adds 19 ps at SS, about half of tp0 x h / 2, and 24 ps on the worse edge of the short deck. | `fault/driver_halved`, `fault/driver_short` |
| R4 | Each group's line keeps its own wire, and the tracks now sit at 0.63 um space. A swap between neighbouring tracks is the worst class found. | `transition/to27` |
| R5 | Unchanged. | the run times below and in `doc/runs.md` |
| R6 to R9 | Not touched. The sizing test still holds the reference report's six-stage example. | their own rows in `doc/design_review.rst` |
| R10 | Unchanged. The filter uses PMOS and MIM capacitors. | the filter table |
| N1 | The address pin now carries the literal driver's gate, 14.3 fF at TT and 15.1 fF at FF, which leaves 0.9 fF of the 16 fF pin budget for the pin's own wiring. | the rows `predec_low_pin` and `predec_high_pin` of the `predec` bench, 13.37 fF at most on the extracted predecoders (Sizing, section Predecoders against the estimate) |
| N2 | Each literal is driven from the complement pin, so a pair whose two pins are driven alike selects two lines of a group or none. The six-stage path behaves the same way, and the ports stay as they are. | no test, by reasoning |
| N3 | A NAND whose pull-up is weaker than its pull-down lets a third row be decoded during a change. | `topology/first8_skew` and `topology/five_skew` |
| N4 | A one-bit change deselects the old row through a single PMOS in each NAND, so the falling wordline is slowest on a one-bit change. | the rise and fall columns of the topology table |

## Pair skew on the drawn predecoders

The last vector of the `predec` bench changes both groups from code 1 to 0 with the complement pin of bit 0 (and of bit 3) 40 ps late, so both pins of the bit are low for 40 ps and both of its literals are high. The largest excursion of a line other than the old and the new one is 1.61% of `vdd` at TT, 1.47% at SS and 1.87% at FF on the extracted predecoders (the `signoff run` at 74b169f), and under 0.06% on the schematic netlists. The lines that are neither old nor new keep a low literal on bit 1 or bit 2 throughout, so what reaches them is coupling from the literals and lines that switch, which the schematic has none of. The old and the new line are both above half of `vdd` for about 34 ps at TT on the schematic, which this figure leaves out by its definition. The design review's tries on the study netlist with the kit filter gave at most 1.2% of `vdd` on a wordline at FF for the same 40 ps of pair skew (design review, section Review of the five-stage path, T3), a figure of the whole path that the decoder's `glitch` bench will measure (`todo:bench-glitch`).

## Answers to the design review

| finding | answer | run |
|---|---|---|
| R1 | The capacitor is sized from the access charge, 0.61 pC at SS and 0.78 pC at FF, over the sag. At 100 pF the sag is 5.0 mV at SS and 7.1 mV at FF, inside the 20 mV budget, and the simulated sag lies 10 to 18% below Q/C over the three corners. `tests/test_study.py` holds the sag and the resting drop to their hand values at TT, SS and FF on every CI run. The train settles `vdd_int` before the measured access, and the lowest `vdd_int` is 1.066 V at SS with the kit filter. | `filter/*`, `kit/c100_r80` |
| R2 | The droop increase is the rail term plus the input term, 6.0% and 0.2% at SS with the 8 ns filter, 6.2% in all, against the 12% target. With the kit filter it is 5.7% at SS. | `filter/c100_r80`, `kit/c100_r80` |
| R3 | Halving the wordline driver adds 19 ps at SS against the hand value tp0 x h / 2 of 37 ps and 24 ps in the short deck, so the faulted decoder still meets the 600 ps row. | `fault/driver_halved`, `fault/driver_short` |
| R4 | The low-group line carries 160 um of track at 0.63 um space, 26.7 fF at SS. The worst class at SS is a swap between neighbouring tracks in both groups, 524 ps. | `transition/*` |
| R5 | Each prototype deck runs in 48 to 177 s on one core at SS, and the droop alignments share one deck. | `build/study/timed` at the working tree of issue 4 |
| R10 | PMOS capacitance leaks 0.078 nA/um2 at TT against 0.42 for NMOS, so 100 pF leaks about 570 nA as PMOS with MIM above it and about 3 uA as NMOS. The chosen 70 pF filter holds 1,900 um2 of PMOS, which leaks 147.4 nA, and the block leaks 180.7 nA. | `study/filter_devices.tcl`, `filter/c70/leakage-tt` |

## Run time on one core

Each committed prototype deck was run once at SS with the kit filter, each on an idle core of its own with one thread (`build/study/timed` at the working tree of issue 4, four runs at once). The committed decks have not changed since, but the study netlist that they include now carries the Metal2 figures of the track space, and they were not timed again.

| deck | run time at SS |
|---|---|
| `delay` | 87 s |
| `glitch` | 48 s |
| `droop` | 168 s |
| `droop_rail` | 177 s |

In the `make study` run at the working tree of issue 16, with five runs at a time on five cores (`JOBS=5`, held by `taskset`) while the characterisation runs and `make check` used the other three, the longest runs took 144 s (`delay`), 50 s (`glitch`), 297 s (`droop`), 173 s (`droop_rail`) and 16 s (the short deck of the halved driver). Its 163 runs took 57 minutes.

## Limits of the study

- Every figure is on the schematic with the wiring estimate. The layout adds diffusion and local wiring to every node, so the extracted delay will be larger.
- The Metal2 line load follows Magic's extraction at the track space. The kit's `magic.rules` OpenRCX tables give 2.02 times Magic's coupling to one neighbour, the kit's other OpenRCX table 0.52 times it at 0.21 um, and a field solve of the cross-section gives 0.77 times it at the track space (`sizing/comparison.md`; Sizing, section Known misses). The study's line load is therefore about 15% above the field solve's and far below what the OpenRCX tables would give.
- The `delay` bench times three transitions chosen by reasoning, not by `make sweep` over all 4,032, and it misses the worst class found here (0 to 27).
- The sizing estimate of the chosen path is 17% slow at SS against the `path` simulation of `make char`, past the 15% bound, and the stage that carries the error was not isolated (`sizing/comparison.md`, two known misses).
- The glitch bench covers skew between the address groups, not skew within a group.
- Attempt 4 was run with sizes from the sizing script as it stood before it credited skewed gates with their stronger pull-up, and outside `make study`.
- The prototype decks that `make check` runs, and the supply figures that `tests/test_study.py` holds, still take the first filter of 100 pF. The chosen 70 pF filter was run only by `make study-filter`, outside CI.
- The topology study and its tables use the decoder with one gate of each size, and only the filter candidates run on the layout's form. `tests/test_rowdec_match.py` holds that form with `c70` to the decoder's schematic, device by device with netgen.
