# Sizing

The decoder is sized by logical effort. The stages of the path are worked back from the `wl32` load, with each stage's branching and wire, so that every stage bears the same effort. The unit delay tp0, the parasitic delay of the inverter and the input capacitances come from `make char`, which measures them on SG13G2 at each corner. The method and the delay equation follow EECS 141 SRAM term project, Report 2, Hand Design of the Decoder.

## Sizing script

`tcl/emprow/sizing.tcl` is the Tcl package `emprow::sizing`. It runs in `tclsh` and in Magic:

```tcl
lappend auto_path tcl
package require emprow::sizing
emprow::sizing::size {tp0 20.79 cinv 2.2248 load 60.5772 input 2.2248 stages {...}}
```

| command | returns |
|---|---|
| `size SPEC` | F, B, G, H = F x B x G, h, and each stage's input capacitance, size, effort and the path delay |
| `decoder SPEC` | the decoder path sized per predecoder group, with the delay of each group |
| `track_wire FIGURES SPACE` | ground, coupling to each neighbour, fringe and the total (`bus`) Metal2 capacitance per um of a track between two neighbours at SPACE um: Magic's extraction where SPACE is 0.21 um or the extracted track space, and between them the ground term interpolated and the coupling scaled from the nearer extracted space |
| `path_effort F B G`, `stage_effort H N` | H and h = H^(1/N) |
| `delay_equation tp0 P h` | D = tp0 x (sum of p + N x h) |
| `path_delay tp0 STAGES INPUTS LOAD` | the delay of a path whose input capacitances are fixed |

A `SPEC` is a dictionary. Capacitances are in fF and tp0 in ps.

| key | meaning |
|---|---|
| `tp0` | unit delay |
| `cinv` | input capacitance of the minimum inverter |
| `load` | load of the last stage |
| `input` | input capacitance of the first stage |
| `stages` | one dictionary per stage: `gate` (`inv`, `nand2`, `nand3`), and optionally `g`, `p`, `branch` and `wire` (fF) |
| `literal_wire`, `low_wire`, `high_wire` | for `decoder`: the wire of the literal lines and of each group's predecoded lines |
| `inv_p`, `nand3_g`, `nand3_p` | for `decoder`: measured values in place of the textbook ones |
| `buffer` | for `decoder`: 0 leaves out the input inverter ahead of the literal driver (1 if not given) |
| `row_gate`, `row_g`, `row_p` | for `decoder`: a row gate other than the NAND3 |
| `low_predecode`, `high_predecode` | for `decoder`: a stage dictionary for that group's own predecode gate |

Stage sizes are given in minimum inverters, and a NAND's size is relative to the minimum inverter's drive, as for the generators. Without wire, h is H^(1/N). Where a stage carries wire, the script finds the one stage effort, by bisection, at which the path worked back from the load arrives at the first stage's input capacitance. A missing constant, a load that is not a positive number, a path of no stages, an unknown gate and a negative wire each stop the call with an error that names them.

Each low-group predecoded line has taps on rows j to j + 56 and spans the whole column, while each high-group line reaches at most 32 rows from the predecoders at mid-height. `decoder` sizes one group as a whole path, which fixes the row gate and the wordline driver, and then sizes the other group's predecoder into the same row gates, with the same first stage. It tries both groups as the whole path and keeps the order with the smaller worse delay.

## Reference worked example

`tests/sizing_test.tcl` (run by `tests/test_sizing.py`) holds the script to the reference's hand design, with F = 27.2286, B = 32, G = 25/9, tp0 = 20.79 ps and p = 1, 1, 3, 1, 3, 1.

| figure | reference | script |
|---|---|---|
| H | 2420 | 2420.32 |
| h | 3.6642 | 3.66420 |
| D with h taken to two decimals | 664.45 ps | 664.45 ps |
| D with the exact h | not given | 664.97 ps |
| input capacitance of stages 1 to 6 | 2.2248, 8.1521, 7.4677, 16.4174, 7.5198, 16.5325 fF | each within 2e-5 relative |

The test holds the delays within 0.01 ps and the capacitances within 1e-4 relative, with a case just past each tolerance. Two planted faults (`tests/faults/sizing_square_root.patch`, which takes h as H^(1/2), and `tests/faults/sizing_cin_divided.patch`, which divides each input capacitance by g) must make it fail, and `signoff run` applies both.

## SG13G2 constants

`make char` writes a deck per bench and corner into `build/char/`, runs each in its own folder on one thread, extracts short Metal2 lines in Magic, sizes the decoder, simulates the sized path, and compares every figure with a second method. It then writes `sizing/sg13g2.tcl`, `sizing/comparison.md` and `sizing/rowdec6_wl32.tcl`. `make signoff` runs the same steps into `build/char/` only, and the sign-off holds the three committed files equal to what it has just built.

| bench | figures | method | second method |
|---|---|---|---|
| `sizing/char/tp0.tcl` | `tp0_ps`, `pinv` | delay of the minimum inverter at fan-outs 1, 2, 3, 4, 6 and 8, each inside a chain of that fan-out, fitted to a line: tp0 is the slope and pinv the intercept over the slope | `sizing/char/ring.tcl`, two 11-stage ring oscillators at fan-out 1 and 4, whose stage delays give both figures the same way |
| `sizing/char/cap.tcl` | `cinv_ff`, `cnand3_a_ff`, `cnand3_b_ff`, `cnand3_c_ff`, `cwl32_ff` | input charge of a 75 ps ramp over a full swing, both edges averaged | AC admittance at 1 MHz, integrated over 121 bias points from 0 to `vdd` |
| `sizing/char/wire.tcl` | `m2_isolated_ff_per_um`, `m2_bus_ff_per_um`, `m2_couple_ff_per_um`, and `m2_track_bus_ff_per_um` and `m2_track_couple_ff_per_um` at the track space of `sizing/rowdec6_wl32.tcl` | Magic extraction of 20 um and 40 um lines, the difference over 20 um | Magic's Metal2 area, perimeter and sidewall values in closed form, and the kit's OpenRCX tables (`sizing/char/kit_table.py`); a two-dimensional field solve of the cross-section at TT (`sizing/char/field.py`) |

The figures below are those of the `make char` run committed in `sizing/sg13g2.tcl`. The inverter is `emprow_inv_1` and the NAND3 is `emprow_nand3_2p03`, on their schematic netlists. The bus line is 0.20 um wide, between two quiet neighbours at 0.21 um or at the track space of 0.63 um.

| figure | TT | SS | FF |
|---|---|---|---|
| tp0 | 14.74 ps | 23.34 ps | 9.771 ps |
| pinv | 0.851 | 0.895 | 0.814 |
| minimum inverter input | 1.789 fF | 1.696 fF | 1.889 fF |
| NAND3 input a, b, c | 6.105, 6.140, 6.371 fF | 5.760, 5.804, 6.047 fF | 6.478, 6.507, 6.720 fF |
| `wl32` | 32.84 fF | 32.52 fF | 33.18 fF |
| Metal2 alone | 0.0732 fF/um | 0.0800 fF/um | 0.0664 fF/um |
| Metal2 between two neighbours | 0.462 fF/um | 0.511 fF/um | 0.413 fF/um |
| Metal2 coupling to one neighbour | 0.228 fF/um | 0.252 fF/um | 0.204 fF/um |
| Metal2 sidewall offset | -0.033 um | -0.032 um | -0.034 um |
| Metal2 between two neighbours at 0.63 um | 0.150 fF/um | 0.167 fF/um | 0.134 fF/um |
| Metal2 coupling to one neighbour at 0.63 um | 0.0683 fF/um | 0.0755 fF/um | 0.0611 fF/um |

`sizing/comparison.md` holds each figure to its second method, and lists the comparisons that miss as known misses (section Known misses below). The ring oscillators come within 1.4% of tp0 and 3.9% of pinv, the admittance within 1.2% of the charge, and the closed-form values within 2.3% of the Metal2 extraction. The closed form of the line between two neighbours keeps only the area term to ground, because the neighbours take the fringe of its edges. The logical effort of the NAND3 comes out at 1.75 on input c, against the textbook 5/3.

`wl32` carries less charge at SS than at TT, although its wire has the largest capacitance there, because the gate charge per volt of the access devices falls at 1.08 V and 125 C.

## Stage sizes for `wl32`

`sizing/rowdec6.tcl` sizes the decoder at SS from the constants and writes `sizing/rowdec6_wl32.tcl`, which `emprow::rowdec` will read. It then estimates the delay at each corner with those sizes. Its default topology is the one chosen in Topology and supply filter study, section Topologies. The path has five stages (inverter, NAND3, inverter, NAND3, inverter), with the address pin driving the literal driver directly, a first stage of 8 minimum inverters, a pull-up skew of 1.6 in the predecode gates and 1.0 in the row gates, and Metal2 tracks at 0.63 um space. You can size another topology by giving options after the two file names:

```sh
tclsh sizing/rowdec6.tcl sizing/sg13g2.tcl OUTPUT -first 1 -buffer 1 -skew 1 -row_skew 1 -space 0.21
```

| option | default | meaning |
|---|---|---|
| `-first S` | 8 | size of stage 1 in minimum inverters |
| `-buffer 0\|1` | 0 | 1 places an input inverter ahead of the literal driver, for six stages |
| `-row nand3\|nand2` | `nand3` | row gate. A NAND2 row gate makes the high group's predecode gate a NAND4 that also takes `en`. |
| `-skew K` | 1.6 | pull-up skew of the predecode gates. Each NAND PMOS is 0.60 x K x S um wide, and each series NMOS of an N-input NAND 0.30 x N x S um. |
| `-row_skew K` | 1.0 | pull-up skew of the row gate |
| `-space UM` | 0.63 | space between the Metal2 tracks of the literal and predecoded lines |

The literal lines are 20 um long, the low-group lines 160 um and the high-group lines 80 um. Their capacitance per um comes from `emprow::sizing::track_wire`, which takes Magic's extraction of the bus line at 0.21 um and at the track space of the sizes file, and between the two interpolates the ground term and scales the coupling to each neighbour from the nearer extracted space as 1 / (space + offset), the way Magic's sidewall rule goes. At 0.63 um a track carries 0.150 fF/um at TT against 0.462 fF/um at the minimum space, so a low-group line carries 24.0 fF at TT and 26.7 fF at SS.

Until issue 16, `track_wire` kept the ground term extracted at 0.21 um and scaled only the coupling, which gave 0.142 fF/um at TT and 0.158 fF/um at SS at 0.63 um, so a low-group line carried 22.7 fF at TT and 25.2 fF at SS. Magic's neighbours at 0.21 um shield most of a line's fringe from the substrate, and at 0.63 um they shield less, so that ground term was about half of the one extracted at 0.63 um. With the extracted figure the low-group line carries 6% more. The sizes moved by under 1% (the line driver of the low group from 12.17 to 12.28), and the SS estimate from 583.6 to 585.6 ps. The study's delay at SS with the kit filter (run `kit/c100_r80`, `delay-ss`) went from 518 ps in the `make study` run at the working tree of issue 4 to 519.4 ps in the `make study` run at the working tree of issue 16, and with the ideal filter of 100 pF (run `filter/c100_r80`) from 516 to 518.1 ps (Topology and supply filter study, section First filter of kit devices).

A NAND with pull-up skew K pulls down as the unskewed gate does and pulls up K times as strongly. The script gives it the mean of the two edges' logical efforts: the measured NAND3's effort, scaled by the input capacitance (0.30 N + 0.60 K) / 1.5 and by (1 + 1/K) / 2. Its parasitic delay is N pinv x (1 + 2K) / 3 x (1 + 1/K) / 2, because the output carries one NMOS drain of 0.30 N and N PMOS drains of 0.60 K. An inverter has pinv.

The reference column is the hand design of the 0.24 um process, whose second pass carried the literal wire. It has an input inverter of size 1 ahead of the literal driver, which the chosen topology leaves out.

| stage | gate | reference | SG13G2, low group | SG13G2, high group |
|---|---|---|---|---|
| input buffer | inverter | 1 | none | none |
| literal driver | inverter | 3.69 | 8 | 8 |
| predecode gate | NAND3 | 2.04 | 3.59, skew 1.6 | 3.34, skew 1.6 |
| line driver | inverter | 7.55 | 12.28 | 10.68 |
| row gate | NAND3 | 2.03 | 1.87 | 1.87 |
| wordline driver | inverter | 7.43 | 5.99 | 5.99 |
| stage effort | | 3.66 in the first pass | 3.42 up to the line driver, then 3.20 | 3.20 |

The delays below come from `make char` at the working tree of issue 16 (`build/char/path-tt`, `build/char/path-ss` and `build/char/path-ff`).

| delay | reference | SG13G2, TT | SG13G2, SS | SG13G2, FF |
|---|---|---|---|---|
| low group, estimate | 664.45 ps | 358.3 ps | 585.6 ps | 230.8 ps |
| low group, simulation, edges averaged | 670.1 ps (report, Simulation) | 316.9 ps | 502.2 ps | 211.8 ps |
| low group, simulation, slower edge | 779.7 ps (report, Simulation) | 324.1 ps | 512.1 ps | 216.0 ps |
| high group, estimate | not given | 349.6 ps | 570.0 ps | 225.7 ps |
| high group, simulation, edges averaged | not given | 306.9 ps | 485.4 ps | 205.5 ps |
| high group, simulation, slower edge | not given | 314.4 ps | 495.8 ps | 209.9 ps |

The simulation is the `path` run of `make char` (`sizing/char/path.tcl`), on devices of the sized widths with one finger each, and it holds both groups side by side. It takes the stage list, the two skews and the track space from the sizes file, so it builds a path of five or six stages. The literal driver drives four NAND3 inputs along the literal wire and the line driver drives eight row gates along its line, each side gate loaded by the stage that follows it, and the wordline driver drives `wl32`. Each wire is cut into pi sections at the capacitance per um of its track. The edge at stage 1 comes from two copies of stage 1 at the path's stage effort. Delay is taken from stage 1's input to the wordline driver's output, and each edge is named after the wordline, so the wordline of the five-stage path rises on the falling input. Only the path's own input switches, so each NAND is driven on one input, as in a one-bit address change.

The estimate is slow at every corner, by 9 to 10% at FF, 13 to 14% at TT and 17 to 18% at SS. `sizing/compare.py` holds the two within 15%, and the two SS pairs are kept as known misses at ratios of 0.857 and 0.851 within 0.03, because the stage that carries the error was not isolated. The six-stage sizing with a first stage of 1 and no skew came within 4 to 8% in the same bench (`make char` at 0d46456). The two edges of the chosen path lie within 5% of each other, because the skew of 1.6 makes up for the single PMOS that deselects a row on a one-bit change. With a skew of 0.6 in both NAND gates the falling edge took 1.44 times the rising one at SS (640.7 against 444.2 ps in the low group, in a `make char` run of that topology at the working tree of issue 4).

The six-stage topology of the reference, sized the same way on SG13G2 with a first stage of 1, no skew and tracks at the minimum space, estimates 873.9 ps at SS (`sizing/rowdec6.tcl` at the working tree of issue 4, with the options of the example above). Most of its path effort lies in the branching and in the 74 fF (at TT) of the low-group line.

## Predecoders against the estimate

`sizing/rowdec6.tcl` also writes the estimate of stages 1 to 3 alone, from the address pin to the predecoded line (`front_ps` in `sizing/rowdec6_wl32.tcl`), with the same efforts and parasitic delays as the whole path. The `predec` bench measures the same span on the drawn predecoders, from the pin at 50% to the line at 50%, on a lumped line load of eight row gates and the group's wire. The estimate column gives both groups. The other columns give the low group, which is the slower at every corner, for the rising and the falling line.

The predecoders are drawn in the compact form: each predecode gate and line driver is one cell of its full size in one row, and the block is 35 um tall (README, section Predecoders and en buffer). Before that, they stood in the row column's slots, each gate split into three row-high chains, in a block 75 um tall. The earlier columns are kept for comparison.

| corner | estimate, low / high | schematic, split gates | first layout | row-slot layout | schematic, whole gates | compact layout |
|---|---|---|---|---|---|---|
| TT | 215.8 / 207.2 ps | 199.1 / 186.4 ps | 300.5 / 260.9 ps | 236.5 / 208.0 ps | 189.3 / 188.3 ps | 197.0 / 187.9 ps |
| SS | 352.7 / 337.1 ps | 315.6 / 293.4 ps | 477.4 / 416.4 ps | 374.6 / 328.6 ps | 297.4 / 297.3 ps | 310.2 / 296.2 ps |
| FF | 139.1 / 134.0 ps | 134.8 / 124.3 ps | 198.3 / 174.9 ps | 159.1 / 140.1 ps | 129.2 / 125.9 ps | 134.9 / 125.8 ps |

The estimate is `sizing/rowdec6.tcl` at the working tree of issue 24. The schematic with split gates is the bench run by ngspice on the schematic netlists at the working tree of issue 24. The first layout is the `signoff run` at 344baf4, which ran the literals on Metal2 left of the line field, and the row-slot layout the `signoff run` at 74b169f, with the literals on Metal3 over the gates. The schematic with whole gates is `signoff sim ... predec --schematic` at each corner at bd2d433, and `tests/test_predec_bench.py` repeats the TT run on every CI run. The compact layout is the `signoff run` at bd2d433. Every layout column takes its figures from extraction with resistance and capacitance.

On the schematic, the whole gates give a rising line 5.6 to 18.2 ps faster than the gates split into chains, and a falling line 1.6 to 3.9 ps slower. The compact layout adds 7.7 ps at TT, 12.8 ps at SS and 5.7 ps at FF to its schematic on the rising line, where the row-slot layout added 37.4, 59.0 and 24.3 ps to its own. It is 8.7% faster than the estimate at TT and 12.1% faster at SS. The high group is 10 to 27 ps faster than the low one. The rising line is the slower edge at every corner, because the predecode gate's pull-up skew of 1.6 speeds the falling line, which is the deselection on a one-bit change.

Most of what the row-slot layout added lay on the literals. Each literal there carried 21 to 28 fF of extracted wiring besides its twelve NAND3 inputs, against the 20 um (3 fF) of the sizing, because it ran the whole 75 um height beside the other five. In the first layout every input reached its pad by a Metal1 run of about 19 um under the line field, beside the runs of the other two inputs of the same gate, and the literals carried 60 to 92 fF. In the compact form a literal track spans only the rows from its driver to its last NAND3, at most the block's 35 um, and carries 9.1 to 12.4 fF:

| literal | wiring, low group | rows | literal | wiring, high group |
|---|---|---|---|---|
| `t0` | 9.17 fF | 0 to 13 | `t3` | 9.80 fF |
| `t1` | 11.15 fF | 1 to 13 | `t4` | 12.44 fF |
| `t2` | 11.00 fF | 2 to 13 | `t5` | 12.01 fF |
| `c0` | 9.94 fF | 3 to 12 | `c3` | 10.72 fF |
| `c1` | 10.56 fF | 4 to 11 | `c4` | 11.03 fF |
| `c2` | 9.08 fF | 5 to 9 | `c5` | 9.11 fF |

Each figure is the sum of every capacitor on the literal's pieces in the netlist that the `signoff run` at bd2d433 extracted with resistance and capacitance. Besides its Metal3 track at 0.6 to 0.8 um from its neighbours, a literal carries the Metal4 return of its driver and a Metal2 hop to each of its four NAND3 inputs. The high predecoder's left slot is 0.5 um narrower, so its tracks lie closer together and carry more.

The address pin reads 13.44 fF at TT, 13.03 fF at SS and 13.78 fF at FF on the compact low predecoder (13.35, 12.94 and 13.69 fF on the high one), under the 16 fF budget. Each pin rises on Metal3 from the bottom edge to its literal driver and reaches the pad by a Metal2 hop, and carries 1.6 to 2.8 fF of wiring. The pins of the upper rows are interleaved with those of the lower rows, because the longest pin carried 3.9 fF beside the longest literal track when the pins stood in the order of their rows (scratch sign-off runs while the block was drawn, not committed).

The comparison with the gate capacitances of `sizing/sg13g2.tcl` and the pin's extracted wire misses its 10%. `test_extracted_pin_against_gates_and_wire` in `tests/test_predec_bench.py` extracts the low predecoder flat with its capacitance and runs the bench at TT on it. Eight minimum inverters give 14.31 fF, and the extraction puts 2.53 fF of wiring on `a0`, so the hand figure is 16.84 fF, and the bench reads 13.45 fF, 20.2% under it. On the row-slot layout the same test read 13.00 fF against 16.82 fF, 22.8% under. The miss moved by 2.6 points because the compact pin is longer and lies beside other pins rather than under the line field. On the schematic the bench reads 12.90 fF against the same 14.31 fF, 9.8% under, because the kit's model gives the two-finger literal driver less gate charge than eight single inverters. The extracted devices carry `pre_layout=0`, which leaves out the model's estimate of the layout's own parasitics, so the gate's share falls further while the wire is added as drawn. The test is kept as a strict expected failure and the miss as `miss:predec-pin-cap` in `signoff/pending`, because the two figures were not brought onto one footing.

## Input edge of delay benches

A gate's delay depends on the edge at its input, and a sharp edge makes every delay look short. Every bench that times a gate, for the sizing or for sign-off, therefore drives the gate under test with the edge of a chain:

- The bench's 30 ps ramp passes through two copies of the cell, and each of them drives the next stage and side copies.
- Each side copy drives copies of its own, as it would in a chain.
- The gate under test drives its load.

The cell testbench `benches/cells.sp` is built this way by `xschem/cells.tcl`, at a fan-out of 4 throughout. The tp0 bench builds one such chain for each fan-out f, with f loads on every stage. A fixed fan-out-of-4 edge there would add the edge's own effect to the slope and give tp0 = 8.8 ps and pinv = 4.0 at TT, while the ring oscillators give 14.9 ps.

The side copies must be loaded. An unloaded side copy switches early, and the charge through its gate-to-drain capacitance slows the edge that the gate under test sees. A single shaping copy driven straight from the ramp gives too sharp an edge. The run `spice/review/fo4_drive.sp` shows both effects on the minimum inverter at TT, on the schematic:

| drive of the inverter under test | fan-out-of-4 delay, worse edge |
|---|---|
| one copy that drives it alone (the cell bench up to commit 0d10901) | 49.0 ps |
| one copy with three unloaded side copies | 79.7 ps |
| one copy with three loaded side copies | 69.8 ps |
| two copies, each with three loaded side copies (the cell bench now) | 73.1 ps |
| third of five stages, each with three loaded side copies | 72.9 ps |
| third stage of a chain of 1, 4, 16, 64 and 256 copies in parallel | 73.4 ps |

The test `test_fo4_against_a_chain_of_five_stages` in `tests/test_cell_bench.py` holds the cell bench's figures for `emprow_inv_1` at TT within 10% of a chain of five such stages, on each edge. It also runs the old arrangement, kept in `tests/cases/cells_single_copy_drive.sp`, and requires that one to miss the chain by more than 10%.

## Known misses

`sizing/compare.py` lists each comparison that misses its bound with the ratio of the second figure to the first at which it was listed, and a band around that ratio. A known miss fails when its ratio leaves the band, whether it moves further off or starts to hold, and a figure that is zero or negative fails every comparison it is in. `sizing/comparison.md` prints each known miss with its ratio, band and reason, and `signoff/pending` holds a `miss:` row for each.

| comparison | ratio (second / first) | band | reason |
|---|---|---|---|
| sized path at SS, estimate against simulation, low and high group | 0.857, 0.851 | 0.03 | the estimate of the skewed five-stage path is slow at SS, and the stage that carries the error was not isolated |
| Magic against the kit's OpenRCX table, line alone | 1.42 | 0.07 | the table gives 1.4 times Magic's capacitance of a lone line |
| Magic against the OpenRCX table, bus and coupling at 0.21 um; bus and coupling at 0.63 um | 2.0, 2.0; 1.93, 2.02 | 0.1 | the table's coupling to one neighbour is 2.02 times Magic's, as if both neighbours were summed |
| Magic against the field solve, ground term at 0.21 and 0.63 um | 2.49, 1.88 | 0.25, 0.19 | the field solve leaves more of a line's fringe to the substrate than Magic's neighbours do |
| Magic against the field solve, coupling at 0.21 and 0.63 um | 0.543, 0.770 | 0.03 | Magic's sidewall rule gives more coupling, the more so as the space closes |
| OpenRCX table against the field solve, line alone; coupling at 0.21 and 0.63 um | 0.685; 0.269, 0.381 | 0.03; 0.02 | the field solve lies nearer Magic |
| OpenRCX table against the field solve, ground term at 0.21 and 0.63 um | 2.25, 1.77 | 0.22, 0.18 | the field solve leaves more fringe to the substrate than either extraction |

The kit's `magic.rules` OpenRCX tables (`ihp-sg13g2.nom.magic.rules` and its `min` and `max` companions) give 2.02 times Magic's Metal2 coupling at both spaces and every corner, and 1.4 times its capacitance for a line alone. `sizing/char/kit_table.py` reads the coupling column as the coupling to one neighbour. That is the convention of OpenROAD's rules writer, which stores a pattern's total coupling halved (design review, section Review of the own layout checks, U5; OpenROAD's source was not read here). The kit's LibreLane configuration describes these tables as generated with open-source tools, and their names give Magic as the reference, yet their column is not Magic's coupling to one neighbour but about twice it, as if both neighbours were summed. The kit's other table, `IHP_rcx_patterns.rules`, which the same configuration uses by default and describes as generated with a proprietary reference extractor, gives 0.118 fF/um per neighbour at 0.21 um (its `Metal 2 OVER 0` row). That lies within 5% of the field solve's 0.1236, and Magic's 0.2277 is 1.84 times it. Extraction for sign-off is Magic's, so the effect of the line coupling on the decoder is bracketed by two extracted runs at SS, one with the field solve's coupling and one with 2.02 times Magic's (`signoff/pending`, `todo:openrcx-sensitivity`).

`sizing/char/field.py` is the physical second method. It solves Laplace's equation by finite differences (numpy, conjugate gradients) on a cross-section of three parallel 0.20 um Metal2 lines, with the layer stack of the kit's process description (`sg13g2_typ.itf`): Metal2 from 2.40 to 2.89 um over the substrate, in the dielectrics that the file gives around it, with the substrate taken as a conductor at the bottom of the trench layer. It gives the capacitance of a line alone, and the ground and coupling terms of the middle line at 0.21 um and at the track space. `tests/test_field.py` holds it within 2% of the parallel-plate value on a wide plate, in one oxide and over two in series. A solve at half the grid step, run once while the script was written at the working tree of issue 16 and not committed, moved the figures by 0.2%. The field figures are for TT only, because the process description holds one stack.

| Metal2, TT, fF/um | Magic | field solve | OpenRCX table |
|---|---|---|---|
| line alone | 0.0732 | 0.0713 | 0.1041 |
| ground term at 0.21 um | 0.0070 | 0.0175 | 0.0078 |
| coupling to one neighbour at 0.21 um | 0.2277 | 0.1236 | 0.4599 |
| ground term at 0.63 um | 0.0136 | 0.0257 | 0.0145 |
| coupling to one neighbour at 0.63 um | 0.0683 | 0.0526 | 0.1380 |
| bus line at 0.63 um | 0.1502 | 0.1308 | 0.2904 |

The figures are those of the `make char` run at the working tree of issue 16. The field solve lies far closer to Magic than to the OpenRCX table: within 3% for a line alone, and its coupling is 0.54 times Magic's at 0.21 um and 0.77 times at 0.63 um, against 0.27 and 0.38 times the table's. It leaves about twice Magic's ground term, because in Magic the neighbours take most of a line's fringe. Moving the substrate to the top of the trench layer, as Magic's area value implies, changes the field's ground terms by 4 to 5% and its coupling by under 1%, so the gap is not in that choice. At the track space, where the sizing draws its line load, the field solve gives a bus line of 0.131 fF/um against Magic's 0.150, so Magic's line load, which the sizing and the study use, is about 15% above the field's and the sizing is on the slow side. Had the sizing taken the `magic.rules` table, its line load would be about twice as high. The sizing keeps Magic's values, because Magic extracts the layouts for sign-off.

## Hazards

- The kit's own SRAM cell runs its wordline on Metal3, with vertical Metal2 bitlines. `wl32` follows the architecture, with 90 um of Metal2 over the substrate, so the real wordline load is probably higher.
- In this kit's model a device with `ng` fingers carries less gate charge than the same width in single devices (13% less for `ng=2`, 25% less for `ng=32`). The row inverters of size 3.69 and above fold into two fingers, so their schematic input capacitance reads low. The run `spice/review/ng_gate_charge.sp` gives 0.869 at TT for the gate charge of one 2.2 um device of two fingers against two 1.1 um devices. `wl32_lumped` uses `m` on the kit device for that reason.
