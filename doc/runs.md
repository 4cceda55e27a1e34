# Sign-off run times

The whole `signoff run`, faults included, must finish within 25 minutes on two cores. Each change that adds to the sign-off adds a row here, timed on what `make gds netlist bench` has just built:

```sh
time taskset -c 0,1 signoff run signoff/emprow.toml
```

| change | commit | cells | benches | faults | wall time | verdict |
|---|---|---|---|---|---|---|
| row inverter and NAND cells | a91f92e | 13 | `cells` at TT, SS and FF | 1 | 55 s | SIGNOFF OPEN |
| fan-out-of-4 drive in the cell bench | a97873c | 13 | `cells` at TT, SS and FF | 1 | 342 s | SIGNOFF OPEN |
| sizing script and characterisation | 0d46456 | 13 | `cells` at TT, SS and FF | 3 | 390 s | SIGNOFF OPEN |
| topology and supply filter study | c5f2ff7 | 13 | `cells` at TT, SS and FF | 3 | 413 s | SIGNOFF OPEN |
| row slice and eight-row column | 7b36a20 | 13 and `emprow_rows8` | `cells`, `rows` at TT, SS and FF, `pitch` | 4 | 350 s | SIGNOFF OPEN |
| guard ring and own layout checks | e0b1f03 | 13, `emprow_rows8` and `emprow_rows8_ring` | `cells`, `rows` at TT, SS and FF, `pitch` | 6 | 354 s | SIGNOFF OPEN |

In the run at a91f92e, `drc` took 10 s, `lvs` and `pex` 4 s each, `spec` 46 s and `faults` 8 s. The checks overlap, so these add up to more than the wall time.

In the run at a97873c, `drc` took 12 s, `lvs` and `pex` 5 s each, `spec` 333 s and `faults` 8 s. The cell bench now holds 39 copies of each cell instead of 8, because every cell under test is driven through two fan-out-of-4 stages whose side copies are loaded (`doc/sizing.md`). One run of the bench at TT on the schematic netlists takes about 127 s on one core, against 19 s before. The deck runs for 4 ns, which the NAND3 logic vectors need, although the last delay edge of the SS run ends at 1.13 ns (`t_nand3_0p5_lh`), so a delay deck of its own would run shorter.

The whole CI job must end within 60 minutes. On a clean clone at fb3030e, held to two cores with `taskset -c 0,1`, `.ci/run` took 658 s: `make check` took 269 s for 32 tests, and the sign-off's `spec` step took 374 s. Its figures equal those of the run at a97873c, which differs only in the names of the DUT's load copies. The six ngspice decks of `tests/test_cell_bench.py` run at once, one per available core.

In the run at 0d46456, `drc` took 195 s, `lvs` and `pex` 5 s each, `spec` 379 s and `faults` 10 s. The run shared the machine with a clean-clone CI job held to the other two cores, and `drc` took 12 s in that job's own sign-off, so its time here is not the check's own. The two new faults each run `tests/sizing_test.tcl` in `tclsh` and add a few seconds. `make signoff` now runs the characterisation into `build/char/` before the sign-off, and `make char` took 131 s at 9ba94c5 with `JOBS=2` on two cores.

On a clean clone at 0d46456, held to two cores, `.ci/run` took 824 s: `make check` took 287 s for 102 tests, and the sign-off's `spec` step took 370 s.

In the run at 7b36a20, `drc` took 11 s, `lvs` and `pex` 4 s each, `spec` 336 s and `faults` 13 s. A clean-clone CI job ran at the same time on two other cores. `emprow_rows8` adds one block with 64 transistors, extracted with resistance and capacitance (104.2 fF and 456 resistors of wiring), the `rows` deck at three corners and the fault `wl_via_removed`. One run of `rows` takes about 10 s on one core on the schematic netlist. The `pitch` command runs at each corner and prints the same 2.5 um, because it reads the layout. On a clean clone at 49682c5, held to two cores, `.ci/run` took 1224 s, and `make check` took 700 s for 611 tests, 5 of them known misses.

In the run at e0b1f03, `drc` took 12 s, `lvs` and `pex` 6 s each, `spec` 338 s and `faults` 15 s. `make check` ran at the same time on four other cores, and took 453 s for 710 tests, 5 of them known misses. `emprow_rows8_ring` adds one block, extracted with resistance and capacitance, and no bench. The faults `guard_ring_deleted` and `well_taps_deleted` each rebuild the layouts with `make gds` and run `checks/latchup.py` once. `make layout-checks` runs both own checks on the 15 listed layouts in about 10 s. On a clean clone at 94fe641, not held to any cores, `.ci/run` took 723 s, and `make check` took 432 s for 710 tests, 5 of them known misses.

## Row column

The `rows` figures on the extracted `emprow_rows8`, from `spec/values.csv` and each corner's `run.log` of a `make signoff` run on the working tree that became 7b36a20. The line-to-wordline delays are printed and gate nothing.

| figure | TT | SS | FF |
|---|---|---|---|
| `wl0_rise_ps`, `wl7_rise_ps` | 84.3, 84.9 | 126.3, 127.1 | 58.1, 58.7 |
| `wl0_fall_ps`, `wl7_fall_ps` | 80.5, 80.8 | 126.5, 126.7 | 56.4, 56.8 |
| `wl0_on_ps`, `wl7_on_ps` | 105.4, 106.8 | 167.0, 169.1 | 71.5, 72.6 |
| `wl0_off_ps`, `wl7_off_ps` | 126.6, 126.2 | 199.8, 198.9 | 83.7, 83.6 |

A run of the same deck on the schematic netlist at SS, on the working tree of issue 8, gave 158.4 ps and 189.0 ps for `wl0_on_ps` and `wl0_off_ps`, so the column's layout adds about 9 to 11 ps (5 to 6%) to stages 4 and 5. Every selected wordline reaches 100% of `vdd`, and no other rises above 0.0002% at any corner.

## Fan-out-of-4 delay of the row cells

The `fo4` rows are stretch rows, so they gate nothing. This table gives the worse edge of each cell on its extracted netlist, from the runs at 0d10901 (single-copy drive) and at a97873c (fan-out-of-4 drive), read from `spec/values.csv` of each run. The corrected bench misses four bounds at SS, and `signoff` prints those rows as missed.

| cell | stretch bound | TT | SS | FF |
|---|---|---|---|---|
| `emprow_inv_1` | 100 ps, missed at SS | 50.9 to 75.4 ps | 83.4 to 123.5 ps | 33.6 to 49.0 ps |
| `emprow_inv_3p69` | 100 ps | 40.8 to 61.4 ps | 65.1 to 97.2 ps | 27.7 to 41.0 ps |
| `emprow_inv_7p55` | 100 ps | 37.0 to 55.9 ps | 58.2 to 87.3 ps | 25.4 to 37.9 ps |
| `emprow_inv_7p43` | 100 ps | 37.0 to 56.0 ps | 58.3 to 87.5 ps | 25.4 to 37.9 ps |
| `emprow_nand3_2p04` | 193 ps | 84.9 to 108.2 ps | 130.3 to 166.7 ps | 57.8 to 74.2 ps |
| `emprow_nand3_2p03` | 193 ps | 84.9 to 108.2 ps | 130.2 to 166.7 ps | 57.8 to 74.2 ps |
| `emprow_nand2_1` | 147 ps, missed at SS | 67.6 to 95.5 ps | 108.9 to 154.6 ps | 46.0 to 62.3 ps |
| `emprow_inv_20` | 100 ps | 33.4 to 50.9 ps | 52.2 to 79.0 ps | 23.2 to 34.7 ps |
| `emprow_nand3_0p5` | 193 ps, missed at SS | 110.7 to 145.5 ps | 177.7 to 239.1 ps | 72.7 to 95.8 ps |
| `emprow_nand3_6p66` | 193 ps | 82.0 to 102.0 ps | 126.3 to 157.4 ps | 56.2 to 70.1 ps |
| `emprow_nand2_0p5` | 147 ps, missed at SS | 82.2 to 113.8 ps | 137.0 to 191.9 ps | 54.2 to 71.7 ps |
| `emprow_nand2_10` | 147 ps | 53.8 to 70.5 ps | 83.6 to 109.7 ps | 36.3 to 48.3 ps |
| `emprow_nand3_2p04_k1p15` | 193 ps | 79.4 to 103.0 ps | 122.6 to 163.4 ps | 53.9 to 70.5 ps |

## Study decks

The study adds no bench to the sign-off. `make signoff` now writes the prototype decks and the filter device figures into `build/study/` first, which takes a few seconds, and the sign-off holds both equal to the committed ones. The timed run at c5f2ff7 shared the machine with the study's runs on the other six cores, and its `drc` took 204 s. In the sign-off of the CI job at the same commit, `drc` took 11 s, `lvs` and `pex` 5 s each, `spec` 383 s and `faults` 12 s. `make check` runs the four prototype decks once at TT with the chosen kit filter, two at a time on two cores. On a clean clone at c5f2ff7, held to two cores, `.ci/run` took 1109 s, and `make check` took 568 s for 228 tests.

Each committed prototype deck was run once at SS with the chosen kit filter, on an idle core of its own with one thread (`build/study/timed` at the working tree of issue 4, four runs at once). These decks run on the schematic study netlist. The extracted decoder will take longer (design review R5).

| deck | run time at SS |
|---|---|
| `delay` | 87 s |
| `glitch` | 48 s |
| `droop` | 168 s |
| `droop_rail` | 177 s |

`make study`, outside CI, ran 154 decks in about an hour on six to eight cores (Topology and supply filter study, section Run time on one core).


## Characterisation at the track space

`make char-runs` now also extracts the Metal2 bus at the track space in Magic at each corner and runs the field solve of the Metal2 cross-section. In the working tree of issue 16 it took about 3 minutes with `JOBS=2` on two cores, of which the field solve took 17 s, and `make study` with `JOBS=5` ran its 163 decks in 57 minutes on five cores.

On a clean clone at 5ee313f, held to two cores, `.ci/run` took 1117 s. `make check` took 634 s for 549 tests, of which 5 are known misses marked to fail, and in the sign-off `drc` took 10 s, `lvs` and `pex` 4 s each, `spec` 309 s and `faults` 11 s. Its fan-out-of-4 figures at SS agree with the table of section Fan-out-of-4 delay of the row cells to the digits shown.

## Latch-up check repair

In the `make signoff` run of the repaired latch-up check, held to two cores at the working tree of e1ac3e1, `drc` took 10 s, `lvs` 5 s, `pex` 6 s, `spec` 307 s and `faults` 13 s. The fault `pair_taps_deleted` adds one rebuild with `make gds` and one run of `checks/latchup.py`. On a clean clone at 8e1bd20, not held to any cores, `.ci/run` took 697 s, and `make check` took 398 s for 729 tests, 5 of them known misses.

## Predecoders and en buffer

| change | commit | cells | benches | faults | wall time | verdict |
|---|---|---|---|---|---|---|
| predecoders and en buffer | 74b169f | 13, `emprow_rows8`, the two predecoders and `emprow_enbuf`, each also in its ring | `cells`, `rows`, `predec` at TT, SS and FF, `pitch` | 8 | 460 s | SIGNOFF OPEN |

In the run at 74b169f, `drc` took 17 s, `lvs` 15 s, `pex` 166 s, `spec` 434 s and `faults` 26 s. The six new blocks are extracted with resistance and capacitance, about 1,800 resistors and 2,100 capacitors for each predecoder. The `predec` deck runs both predecoders and the `en` buffer in one 11 ns transient with a 10 ps step, 99 s on one core at SS on the extracted netlists. With a 2 ps step the same deck took about 400 s at each corner and the whole `signoff run` 1137 s, at the working tree committed as 198cfe0, with every figure within 0.1% of the 10 ps run. `pex` took 19 s in that run and 166 to 171 s in the other two, on the same blocks. The fault `address_short` adds one rebuild with `make gds` and one `lvs` run.

On a clean clone at ef2abc8, not held to any cores, `.ci/run` took 791 s, and `make check` took 474 s for 775 tests, 6 of them known misses. Its sign-off's `spec` took 176 s and `faults` 22 s.

## Supply filter

| change | commit | cells | benches | faults | wall time | verdict |
|---|---|---|---|---|---|---|
| supply filter half | f089642 | 13, `emprow_rows8`, the two predecoders and `emprow_enbuf`, each also in its ring, and `emprow_filter_half` | `cells`, `rows`, `predec`, `filter` at TT, SS and FF, `pitch` | 9 | 484 s | SIGNOFF OPEN |

In the run at f089642, held to two cores, `drc` took 16 s, `lvs` 16 s, `pex` 187 s, `spec` 441 s and `faults` 42 s. `emprow_filter_half` is extracted with capacitance only, and its `filter` deck runs one DC sweep and one AC point at each corner in about a second. The fault `filter_resistor_bypassed` adds one rebuild with `make gds` and one `lvs` run. `pex` took 7 s on the same blocks in the clean-clone CI run at ce83f7d, so its 187 s here were not the filter's own, as with the 19 to 171 s of the predecoder runs.

On a clean clone at ce83f7d, not held to any cores, `.ci/run` took 779 s, and `make check` took 479 s for 890 tests, 6 of them known misses. Its sign-off's `spec` took 158 s and `faults` 22 s.

The `filter` figures of that run, from `spec/values.csv`, against the hand values of `study/filter_devices.tcl` and the drawn areas:

| figure | TT | SS | FF | hand value at TT |
|---|---|---|---|---|
| `resistance_ohm` | 230.97 | 257.77 | 207.07 | 228.58 |
| `capacitance_pf` | 35.40 | 37.23 | 33.45 | 35.00 |
| `leakage_na` | 73.97 | held at TT only | held at TT only | 74.23 |

## Whole decoder

| change | commit | cells | benches | faults | wall time | verdict |
|---|---|---|---|---|---|---|
| whole decoder | working tree of 6698f45 | 13, `emprow_rows8`, the two predecoders and `emprow_enbuf`, each also in its ring, `emprow_filter_half` and `emprow_rowdec6` | `cells`, `rows`, `predec`, `filter`, `pins` at TT, SS and FF, `pitch` | 12 | 2,015 s | SIGNOFF FAIL |
| decoder function, KLU in the decoder's decks | working tree that became cabedd1 | as above | `cells`, `rows`, `predec`, `filter`, `function_lower`, `function_upper`, `pins` at TT, SS and FF, `pitch` | 12 | 1,149 s | SIGNOFF OPEN |
| compact front end between rows 31 and 32 | bd2d433 | as above | as above | 12 | 1,400 s | SIGNOFF OPEN |

In the run on the working tree of 6698f45, held to two cores, `drc` took 22 s, `lvs` 28 s, `pex` 570 s, `spec` 1,759 s and `faults` 255 s. The verdict was FAIL because the build of the fault `poly_spacing_cut` failed: the fault narrows the NAND3 row gate, so the row column came out 24.825 um wide against the filter half's 24.865 um, and `emprow::rowdec` refused the mismatch. The decoder now draws its filter halves at the column's own width, and the faulted build then passed when rerun outside the sign-off (`make gds` in a patched copy). The run is 8.6 minutes past the architecture's budget of 25 minutes on two cores (`miss:signoff-time`). Extracting `emprow_rowdec6` with resistance takes about 9.5 minutes on one core, most of it in Magic's resistance network of the supply rails and the filter plates (8,238 of its 10,025 resistors are on `vss` and `vdd_int`), and the `pins` deck takes about six minutes a corner, two of them for the operating point.

On clean clones at 4e7d416 and f786cd2, run side by side and not held to any cores, `.ci/run` took 2,685 s and 2,673 s. `make check` took 771 s and 760 s for 907 tests, 6 of them known misses, and in the sign-off `pex` took 929 s and 812 s, `spec` 1,521 s and 1,485 s and `faults` 183 s and 128 s. Either job alone was not timed. The CI job must end within 60 minutes, so the decoder's extraction and the `pins` bench leave it about 15 minutes of room.

In the run with the function decks, held to two cores, `drc` took 17 s, `lvs` 20 s, `pex` 359 s, `spec` 970 s and `faults` 178 s, and the whole run is within the architecture's 25 minutes on two cores. Each `function` deck took 81 to 95 s a corner and each `pins` deck 22 to 25 s, read from the times of each run's deck and log, with both cores busy.

On a clean clone at 7f9319c, not held to any cores, `.ci/run` took 1,153 s. `make check` took 451 s for 977 tests, 6 of them known misses, and in the sign-off `pex` took 373 s, `spec` 465 s and `faults` 79 s.

The decoder's decks now solve with KLU. On the extracted decoder at SS, a 2.4 ns cut of the old single-walk deck took about three minutes with Sparse 1.3 and 25 s with KLU, and both gave 1.093599 V as the highest level of `wl0`. The `pins` deck with KLU gives 13.632, 13.216 and 13.956 fF at TT, SS and FF, against 13.63, 13.22 and 13.96 fF with Sparse 1.3 in the run on the working tree of 6698f45.

Two runs outside the sign-off checked the function decks' shortcuts on the extracted decoder at SS, one core each:

| walk | maximum step | run time | `selected_pct` | `unselected_pct` | `en_low_pct` |
|---|---|---|---|---|---|
| all 64 addresses in one deck | 10 ps | about 6.5 minutes | 96.179 | 0.0141 | 0.0133 |
| all 64 addresses in one deck | 50 ps | 132 s | 96.182 | 0.0141 | 0.0134 |
| rows 0 to 31, led in by 60 to 63 | 50 ps | 79 s | 96.347 | 0.0136 | 0.0131 |
| rows 32 to 63, led in by 28 to 31 | 50 ps | 78 s | 96.363 | 0.0135 | 0.0131 |

The 50 ps step moves no figure by more than 0.003 points of `vdd`. The split walks read about 0.17 points higher on the selected line than the single walk, whose lowest vectors are addresses 48 and 32. Each split deck starts from its operating point, so `vdd_int` has sagged over fewer accesses when its lowest vector comes, which is the likely cause. No waveform of `vdd_int` was saved to confirm it.

In the run at bd2d433, held to two cores by `taskset -c 0,1 make signoff` while the tests ran on five other cores, `drc` took 33 s, `lvs` 30 s, `pex` 445 s, `spec` 1,159 s and `faults` 241 s. The whole run, from the first extraction to the report, took 1,400 s, within the architecture's 25 minutes on two cores, and `make signoff` with its characterisation and study decks took 1,680 s. Each `function` deck took 66 to 105 s a corner and each `pins` deck 23 to 53 s, read from the times of each run's folder and log. The compact front end shortens the column from 330 to 239 um of logic, yet `pex` and `spec` took 24% and 19% longer than in the run at cabedd1, which had the machine to itself, so this run does not show whether the decoder itself got faster to extract or to simulate.

