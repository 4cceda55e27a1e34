# emprow

emprow is a set of Magic Tcl layout generators for SRAM row decoders on IHP SG13G2, built with the 1.2 V `sg13_lv_nmos` and `sg13_lv_pmos` devices, and the 6-to-64 row decoder made from them. The generators draw pitch-matched row cells at a 2.5 um row pitch, and each cell has an xschem schematic whose netlist is the LVS reference.

The row inverter and the NAND2 and NAND3 gates go through the whole sign-off at the sizes of the reference hand design (EECS 141 SRAM term project, Report 2, Hand Design of the Decoder), at each bound of the generators and with a skewed NAND3. So do the blocks of the decoder: `emprow_rows8`, rows 0 to 7 at the sizes of `sizing/rowdec6_wl32.tcl`, both predecoders and the `en` buffer, each extracted with resistance and capacitance, alone and inside a guard ring, and `emprow_filter_half`, one half of the supply filter of `vdd_int`. The decoder `emprow_rowdec6` is assembled from them, with the front end between rows 31 and 32 until the floorplan moves it to the foot, and passes DRC, LVS and extraction, and its function at TT, SS and FF and its address pin capacitance are held to their limits on the extracted netlist. Its delay, glitch, droop and leakage benches and its LEF, Verilog and datasheet views are not built yet. The extracted decoder misses the specification's delay at SS on address changes that swap neighbouring tracks in both groups (`signoff/pending`). The lists of cells and blocks are in `tcl/cells.tcl`. The logical-effort sizing script, the characterisation of SG13G2 that feeds it, and the study that chose the decoder's topology and supply filter on flat schematic netlists are built as well. Everything that is still open is listed in `signoff/pending`.

## Quick start

On a fresh machine that has the EDA tools and the PDK, two commands do all the set-up and run everything:

```sh
make signoff    # build every layout and netlist from source, then the whole sign-off
make check      # the project's own tests
```

Both install what they need first (Debian and PyPI packages) and need root for that. `make test` runs the tests and then the sign-off.

## Sign-off

The project is judged by `signoff`, a command installed on the machine, against the specification in `signoff/emprow.limits.toml`. That file is a locked copy and is never edited. `signoff/emprow.toml` adds the cells, the benches and the planted faults.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row.

## Drawing a cell

The generators run inside Magic with the kit's technology. Put `tcl/` on the Tcl package path and start Magic with the kit's rc file:

```sh
TCLLIBPATH=$PWD/tcl magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
```

Then type `package require emprow` and a generator call. Each call draws one cell and returns its name.

| command | cell |
|---|---|
| `emprow::inv -size 3.69` | `emprow_inv_3p69` |
| `emprow::nand -inputs 3 -size 2.04` | `emprow_nand3_2p04` |
| `emprow::nand -inputs 2 -size 1 -skew 1.15 -taps 0` | `emprow_nand2_1_k1p15_nt` |
| `emprow::slice -row 3 -gate 1.873 -driver 5.993` | `emprow_slice_3_1p873_5p993` |
| `emprow::tap -pitch 2.5 -gate 1.873 -driver 5.993` | `emprow_tap_2p5_1p873_5p993` |
| `emprow::rows -first 0 -count 8` | `emprow_rows8` |
| `emprow::predec -bits 3 -group low` | `emprow_predec3_low` |
| `emprow::enbuf` | `emprow_enbuf` |
| `emprow::filter -c 50p -r 160 -pmos 1000 -width 40` | `emprow_filter_c50p_r160_p1000_w40` |
| `emprow::rowdec -bits 6 -load wl32` | `emprow_rowdec6` |

Sizes are in minimum inverters (Wn = 0.30 um, Wp = 0.60 um, L = 0.13 um). A NAND of size S has N x 0.30 x S um in each series NMOS and 0.60 x S x K um in each PMOS, where K is the `-skew`. `-taps 1`, the default, adds the substrate and well taps that a cell signed off on its own needs. Cells placed in the decoder are drawn with `-taps 0`.

A bad argument stops the call with an error that names it, and no cell is left behind.

## Cell layout

A cell is one row pitch (2.5 um) high. The `vss` rail runs vertically along the left edge and the `vdd` rail along the right edge, both on Metal1. The NMOS sits on the left and the PMOS on the right, inside an n-well that reaches the right edge. The fingers of each device are stacked vertically in the pitch, and each gate line runs horizontally across both devices, so a wider device makes the cell longer and never taller. Inputs are Metal1 pads between the two devices, and the output `y` is Metal1.

| port | direction | layer |
|---|---|---|
| `a`, `b`, `c` | input | Metal1 pad between NMOS and PMOS |
| `y` | output | Metal1 |
| `vdd` | supply | Metal1 rail, right edge |
| `vss` | supply | Metal1 rail, left edge |

The inverter folds into one or two fingers. A NAND is one series NMOS stack, with input `a` next to `vss` and the last input next to the output, and one PMOS finger per input. Each finger is at least 0.30 um wide, so that it holds a contact, and at most 6.0 um. Sizes outside these bounds are refused.

## Row column

A row slice holds one decoder row at the 2.5 um pitch. From left to right it contains the line field, the NAND3 row gate and the wordline driver. The field is 17 vertical Metal2 tracks, 0.20 um wide at the track space of `sizing/rowdec6_wl32.tcl` (0.63 um), in the order l0 l3 l5 l6 l1 l2 l4 l7 en h0 h3 h5 h6 h1 h2 h4 h7. No two lines of one group whose numbers differ in one bit are neighbours, because such lines swap on a one-bit address change, and the generators refuse any order that breaks this. Row r takes `en` on the gate input next to `vss`, line h(r div 8) in the middle and line l(r mod 8) next to the output. Each input drops from its track by a Via1 to Metal1 under the field and hops on Metal2 over the gate's `vss` rail to a Via1 on its pad. The driver is the gate's mirror image, so the two share the `vdd` rail and one n-well strip. The wordline leaves the driver's NMOS output through a two-cut Via1 and runs on Metal2 to the right edge, where it is the pin `wl`.

`emprow::slice` takes `-row`, the gate and driver sizes, an optional `-skew` and `-space` (the track space). The wordline's two cuts sit over the driver's NMOS output row, and the Metal2 that drops to the driver's input passes beside them, so a driver under size 4.5 is refused, because that Metal2 would come closer than M2.b. Besides the sizes of `sizing/rowdec6_wl32.tcl`, columns of four rows with gate and driver sizes 0.5 and 4.5, 1.0 and 5, and 1.873 and 8 passed the kit's DRC deck (`signoff run --only drc` on a scratch configuration, at the working tree of issue 8, outside CI). `emprow::rows` reads the sizes and the track space from `sizing/rowdec6_wl32.tcl`, or from the file that `-sizes` names. It stacks the slices as mirrored pairs, odd rows upside down, so that the two gates of a pair face each other with their output sides.

`emprow::tap` draws the ties of one pair and is laid over the pair's rails: a substrate tie under each `vss` rail and a well tie along the middle of the `vdd` rail, each 0.30 um wide and as tall as the pair less 0.24 um at each end. A Metal2 strap where the two rows of the pair meet joins the gate's and the driver's `vss` rails. The taps of neighbouring pairs abut, and the rails, the n-well and the line field run through the whole column.

The design's tap rule is that every N+ and P+ part lies within 4 um of a tie of its own slice pair. `emprow::tap` measures the farthest corner of every diffusion of the pair and refuses sizes that break the rule. In `emprow_rows8` the farthest part is 2.25 um from its tie (the driver's PMOS). The kit's latch-up rules allow 20 um.

| port of `emprow_rows8` | direction | layer |
|---|---|---|
| `l0` to `l7`, `h0` to `h7`, `en` | input | Metal2 track, bottom edge |
| `wl0` to `wl7` | output | Metal2, right edge, one per row at the row pitch |
| `vdd` | supply | Metal1 rail, middle of the column |
| `vss` | supply | Metal1 rails at the gate's left and the driver's right, joined in every pair |

Lines h1 to h7 pass through rows 0 to 7 with nothing on them. They are ports so that the column abuts the next one.

## Predecoders and en buffer

`emprow::predec -bits 3 -group low|high` draws stages 1 to 3 of one address group (`a0` to `a2` for `low`, `a3` to `a5` for `high`) as `emprow_predec3_low` or `emprow_predec3_high`. `emprow::enbuf` draws the two-stage `en` buffer as `emprow_enbuf`, a block of its own rather than an option of the predecoder. Both read their sizes from `sizing/rowdec6_wl32.tcl`, or from the file that `-sizes` names, and refuse `-bits` other than 3, an unknown group, a missing sizes file and a sizes file that does not give the stages they draw.

The blocks stand in a column of their own beside the line field, so they are not held to the row slots. Each gate is drawn whole, one row high and as wide as its fingers need. A row has two slots: the left slot from the left `vss` rail to a shared `vdd` rail, as wide as its widest cell, and the right slot from that rail to the right `vss` rail, whose cell is mirrored. A gate narrower than its slot is placed against the shared `vdd` rail, and its own `vss` rail is joined to the block's with Metal1. Odd rows are mirrored onto the row below.

| rows | left slot | right slot |
|---|---|---|
| 0 to 5 | literal driver of size 8, the true literals `t0` to `t2` first, each on the complement pin, then `c0` to `c2` | none |
| 6 to 13, one for each line | NAND3, size 3.59 (low) or 3.339 (high), skew 1.6 | line driver, size 12.284 (low) or 10.682 (high) |

The `en` buffer is one row, with the inverter of size 8 in the left slot and the one of 42.546 in the right.

A stage whose fingers would lie more than the tap rule from the tie of their rail is drawn as the fewest equal copies that keep them within it, side by side in one cell, each copy mirrored against its neighbour so that the two share a rail. The count is odd, so that the cell ends on a `vss` rail at one side and a `vdd` rail at the other, as a single gate does. A two-finger inverter meets the rule up to size 11.83, so the low group's line driver is three copies of 4.095 (`emprow_inv_4p095_x3_nt`) and the second stage of the `en` buffer is five copies of 8.509 (`emprow_inv_8p509_x5_nt`). A copied cell joins its inputs on Metal2 under its contact rows, through each pad drawn down to that band, its outputs on Metal3 through a cut at the `vss` end of each NMOS output row, and its `vdd` rails and its `vss` rails each on Metal3. Only inverters are copied, and a NAND3 that would need copies is refused. `emprow::stage` gives the copies of a stage and `emprow::finger_reach` the longest finger: 3.67 um of NMOS and 3.55 um of PMOS under the tap rule of 4 um.

Each row has a tap cell of its own under it, with a tie in the middle of every rail of the row, the rails of copied cells included, so that every diffusion lies within the tap rule of a tie of its own row. A Metal2 strap joins every `vss` rail across the edge that a row shares with its mirrored partner, where both taps draw the same strap. A block draws the `vss` rail at the right edge and the right slot's n-well in every row, also where the right slot is empty, so that the rails and the wells run through the block.

`make layout-checks` holds the blocks to the tap rule with their rows as frames. On the build of the `signoff run` at bd2d433 the farthest N+ lies 3.56 um and the farthest P+ 3.90 um from a tie of its own row, both in the NAND3 of the low predecoder's line rows.

The address pins run on Metal3 from the block's bottom edge up the left part of the left slot to their literal drivers, where a Via2 and a Metal2 hop reach the driver's pad. The pins of the upper rows, highest first, are interleaved with those of the lower rows, lowest first, so that a long pin runs beside short ones. The six literals run on Metal3 tracks over the left slot, spread from the pins to the left gates' output cuts, and each track spans only the rows from its driver to its last NAND3. Each NAND3 input is a Metal2 hop from its literal's track to its pad. Each literal driver's output goes up through stacked Via1, Via2 and Via3 to Metal4 and back to its track. Each line driver's output leaves a cut at the `vss` end of its NMOS output row, goes up to Metal4 and runs to the right edge, where it is the block's pin. The predecoder is 14 rows (35 um) tall, `emprow_predec3_low` 21.4 um wide and `emprow_predec3_high` 16.205 um. The `en` buffer is 2.5 x 35.05 um.

| port of `emprow_predec3_low` | direction | layer |
|---|---|---|
| `a0`, `a1`, `a2`, `a_b0`, `a_b1`, `a_b2` | input | Metal3, bottom edge |
| `l0` to `l7` | output | Metal4, right edge |
| `vdd`, `vss` | supply | Metal1 rails at the foot |

The high group has `a3` to `a5`, `a_b3` to `a_b5` and `h0` to `h7` in the same places. The `en` buffer has `en` on Metal3 at the bottom edge and `en_line` on Metal4 at the right edge. The ringed blocks `emprow_predec3_low_ring`, `emprow_predec3_high_ring` and `emprow_enbuf_ring` are signed off beside the plain ones.

Before the front end left the row slots, the blocks had the row column's slots (6.12 and 5.12 um), and each predecode gate and line driver was split into three row-high chains. The predecoder was then 30 rows (75 um) tall, and each literal ran that whole height beside the other five and carried 21 to 28 fF of extracted wiring (Sizing, section Predecoders against the estimate).

## Guard ring

`emprow::ring -around CELL` draws `CELL_ring`, which holds the cell as an instance inside a closed ring of substrate tie (Activ under pSD, with contacts and Metal1 along its whole length). The ring is 0.30 um wide and lies 0.37 um outside the cell's drawn outline, the largest of the kit spacings that apply there (pSD.b between the ring's pSD and the cell's, each 0.03 um outside its diffusion). Each Metal1 `vss` pin on the cell's outline is run straight out to the ring in Metal1, and the ring cell repeats every pin of the cell at the same place and in the same order. A cell that does not exist, or has no `vss` pin or no Metal1 `vss` pin on its outline, is refused with an error that names it, and no cell is left behind.

`emprow_rows8_ring` is `emprow_rows8` inside its ring, signed off as a block of its own with resistance and capacitance. Its schematic is that of `emprow_rows8`, because the ring adds no device, and `xschem/rows.tcl` types out both.

## Supply filter

`emprow::filter -c C -r R -pmos AREA -width W` draws a filter of `vdd_int`: an `rppd` resistor from `vdd` to `vdd_int`, and PMOS and MIM capacitors from `vdd_int` to `vss`. `-c` is the capacitance at TT, with a SPICE suffix (`25p`), `-r` the resistance at TT in ohm, `-pmos` the PMOS gate area in um2 (0 draws MIM alone), and `-width` the width of the row column, 24.865 um. `-name` gives the cell a name of the `emprow_filter_` family in place of the one made from the arguments, and `-devices` names a device file in place of `study/filter_devices.tcl`. A capacitance that is no number or lies outside 0.1 pF to 10 nF, a resistance that is not above zero or is under half a square of `rppd`, a negative PMOS area, a PMOS area that alone passes the capacitance, a width under the row column's or too narrow for the resistor and one capacitor, and a missing device file are refused with an error that names them, and no cell is left behind.

The sizes come from the TT figures of `study/filter_devices.tcl`. The PMOS capacitors are rows of one `sg13_lv_pmos` each, as wide as the capacitor field and 5 um long, with the gate on `vss` and source, drain and n-well on `vdd_int`, so the PMOS area is rounded to whole rows. The MIM plates (`cap_cmim`, top plate on `vdd_int`) make up the rest of the capacitance at 1.508 fF/um2 against 12.25 fF/um2 for the PMOS at the rail's bias, and they cover the PMOS rows too. Each plate stays under 5,600 um2, below the kit's 5,625 um2 (MIM.g). The resistor is 10 um wide, and its length follows the sheet resistance with 35 ohm um at each contacted end.

The pins sit on the top edge, where the row column's rails arrive. From the top down the filter holds the resistor, the PMOS rows and then MIM alone. Each PMOS row lies between two well ties, so no P+ is more than 3.34 um from a tie. A spine on the left edge takes `vdd_int` from Metal1 through stacked vias and TopVia1 to the TopMetal1 over the plates. On the right edge, a Metal1 strap over a substrate tie takes `vss` up to the Metal5 bottom plate, which spans the capacitor field. The MIM plates stop 0.85 um short of that strap's Via4 stack (MIM.i asks for 0.81 um). The kit's Rppd.c rule holds each resistor contact exactly 0.20 um from the salicide block, no nearer and no farther, which sets the resistor's poly heads.

| port | layer |
|---|---|
| `vdd` | Metal1 strip on the top edge, from the left edge over the resistor's upper head |
| `vdd_int` | Metal1 stub on the top edge under the row column's `vdd` rail |
| `vss` | Metal1 stubs on the top edge under the row column's two `vss` rails |

The decoder will place a filter half at each end of the column, the upper one mirrored. Only the row column's width has been through DRC. Above about 31 um the Metal5 and TopMetal1 plates grow past the 30 um that the kit allows without slots (Slt.c), and the generator does not slot them. Magic writes an `rppd` without the EXTBlock layer (111/0), and its extraction then finds no resistor in its own GDS. `make gds` therefore runs `layout/extblock.py`, which adds EXTBlock over each resistor body and its poly heads, grown by 0.18 um as Magic's own output rule has it, in the cell that holds the resistor. The resistor's heads carry plain contacts rather than contact bars, which CntB.h1 would judge, and no PWell block lies under the MIM plates, which would make Magic read them as `cap_rfcmim`.

`emprow_filter_half` is half of the filter that the study chose (Topology and supply filter study, section Filter candidates), with half the capacitance and twice the resistance: `-c 35p -r 228.6 -pmos 950 -width 24.865`. It holds 9 PMOS rows of 21.265 x 5 um (957 um2 of gate), 3 MIM plates of 20.865 x 246.605 um and an `rppd` of 10 x 8.625 um, in 24.865 x 744.215 um. It is signed off with parasitic capacitance only, because its wiring is plates and wide straps. `xschem/filter.tcl` types out its schematic and symbol from the same plan (`emprow::filter_plan`), and its testbench.

## Decoder

`emprow::rowdec -bits 6 -load wl32` draws the whole decoder as `emprow_rowdec6`, from the sizes of `sizing/rowdec6_wl32.tcl` (the file that `-load wl32` names, or the one that `-sizes` names). From the foot up, the column holds a filter half, rows 0 to 31, a span for the front end, rows 32 to 63 and a mirrored filter half, all at the row column's width, and a guard ring closes around it. Through the span the decoder carries the 17 tracks of the line field and the column's three rails. The low predecoder, the high predecoder and the `en` buffer stand in the span one above the other, left of the line field, with their right edges 1 um from the first track and a 1.6 um gap under each. Each block's lines run on Metal4 from its right edge to their tracks and drop through Via3 and Via2. In the gap under a block, its right `vss` rail meets the column's `vss` rail beside the line field on Metal1, and its shared `vdd` rail reaches the column's `vdd` rail on Metal3. A `-bits` other than 6, a load other than `wl32` and a missing sizes file are refused with an error that names them, and no cell is left behind. The span is 78.9 um tall, and the decoder 62.3 x 1,728.7 um with its ring.

This placement is the interim one, until the front end moves to its own column at the foot of the rows (architecture, section Floorplan). The blocks are already drawn in that column's form.

| port | direction | layer |
|---|---|---|
| `a0` to `a5`, `a_b0` to `a_b5` | input | Metal3, on the bottom edge of each predecoder |
| `en` | input | Metal3, on the bottom edge of the `en` buffer |
| `wl0` to `wl63` | output | Metal2, right edge, at the row pitch except between rows 31 and 32 |
| `vdd` | supply | Metal1 strip on each filter half, the two joined outside the block |
| `vss` | supply | Metal1 rails on the right edge, tied to the ring |

The logic's rail is the net `vdd_int`, which carries a label of the top cell but is no port. The two `vdd` strips are not joined inside the block, so the sign-off takes them as one port joined by the level above (`joined` in `signoff/emprow.toml`). The predecoders' local Metal3 tracks stop 0.11 um short of their block's edges.

`xschem/rowdec.tcl` types out the decoder's schematic and symbol. The schematic places the blocks' own symbols: both filter halves, both predecoders, the `en` buffer and eight copies of `emprow_rows8`. Copy k holds rows 8k to 8k + 7, so its high-group pins are turned by k and its `h0` pin meets line `hk`. The lines that the copy's rows do not use pass through it. The sign-off takes each block's subcircuit from that block's own netlist.

`emprow_rowdec6` passes DRC and LVS, and is extracted with resistance and capacitance. `make layout-checks` holds it to the ring rule, with the slices, the predecoder rows and the `en` buffer rows as frames and the ties of the n-well on `vdd_int`. The planted faults `guard_ring_deleted`, `well_taps_deleted` and `pair_taps_deleted` are each applied to it as well, and the latch-up check catches all three there.

## Decoder testbenches

The decoder's decks solve with KLU (`.option klu`). On the extracted decoder ngspice's default solver, Sparse 1.3, took about two minutes for the operating point and then advanced about 0.75 ns a minute at SS, while KLU takes about 15 s for the operating point and finished a 2.4 ns run at SS in 25 s, against about three minutes for Sparse 1.3. The two solvers gave the same wordline level to seven digits on that run, and the same `pin_ff` to four digits (`doc/runs.md`, section Whole decoder).

`benches/function_lower.sp` and `benches/function_upper.sp` walk the addresses with `en` high, 1.2 ns each. The lower deck walks rows 0 to 31 and the upper deck rows 32 to 63, and each starts with the last four addresses of the other, so that both steps where every address bit flips (31 to 32 and 63 to 0) are walked. Each deck then holds `en` low on its last and its first address. Every wordline carries the lumped `wl32`. The levels are sampled in the last 100 ps of each vector.

| figure | meaning | row |
|---|---|---|
| `selected_pct` | lowest selected wordline, with `en` high | at least 90% of `vdd` |
| `unselected_pct` | highest wordline that is not selected, with `en` high | at most 10% |
| `en_low_pct` | highest wordline with `en` low | at most 10% |

The decks cap the time step at 50 ps, because they read settled levels, and each takes about 80 s at SS on one core on the extracted decoder, within the architecture's 120 s for one extracted bench run. On the extracted decoder the lowest selected wordline reads 97.14, 96.84 and 97.38% of `vdd` at TT, SS and FF in the lower walk and 97.19, 96.90 and 97.42% in the upper one, and no other wordline rises above 0.017%. `tests/test_function_bench.py` runs both decks on the schematic netlists at TT, and checks that two swapped wordlines fail `selected_pct` and `unselected_pct` and that `en` tied high fails `en_low_pct`.

`benches/pins.sp` drives every address pin through a bench inverter and a current sense, from address 0 to 63 and back, and prints `pin_ff`, the largest charge of one rising and one falling edge over `vdd`, held to the architecture's 16 fF. Every wordline carries the lumped `wl32`. On the extracted decoder it gives 13.33, 12.93 and 13.68 fF at TT, SS and FF, about 0.1 fF under what the `predec` bench reads on the predecoders alone. One corner takes about 25 s on one core.

`make signoff` then runs `benches/pin_compare.py` on the TT run of `pins` and the extracted decoder. It compares each pin's `c_PIN` with eight minimum inverters of `sizing/sg13g2.tcl` (the literal inverter of `sizing/rowdec6_wl32.tcl`) plus every capacitor of the extracted netlist that touches the pin's net. The pins read 19 to 26% under that sum, against a tolerance of 10%, as the predecoder's pin does, so the comparison is a known miss held to its band (`miss:rowdec-pin-cap`).

The figures in this section are those of the `signoff run` at bd2d433, timed in `doc/runs.md`, section Whole decoder.

## Cell testbench

`benches/cells.sp` runs every listed cell at each corner of the sign-off, on its extracted netlist. It is typed out as an xschem testbench by `xschem/cells.tcl` and netlisted by `make bench`. Each cell has two parts in it.

The logic part steps one copy through every input vector twice, with one more copy as its load. The row `TAG_logic` is the worst output level of the second pass, toward the expected rail, in percent of `vdd`.

The delay part times one copy, the DUT, which drives four copies. Its input edge comes out of a fan-out-of-4 chain. The bench's 30 ps ramp passes through two copies of the cell, each of which drives the next stage and three side copies, and each side copy drives four copies of its own. A NAND is driven on input `a`, with its other inputs at `vdd`. The figures are taken from the DUT's input to its output at half of `vdd`.

| figure | meaning |
|---|---|
| `TAG_tphl_ps` | output falling |
| `TAG_tplh_ps` | output rising |
| `TAG_fo4_ps` | the worse of the two, judged by the row `TAG_fo4` |

`doc/sizing.md` explains why the side copies are loaded, with the run that compares drive arrangements.

## Row column testbench

`benches/rows.sp` runs `emprow_rows8` at each corner on its extracted netlist. `xschem/rows.tcl` types out its schematic from the same slice list as the layout, and the testbench `xschem/rows_tb.sch`, which `make bench` netlists. Each of the 17 lines is driven by a bench inverter of four minimum sizes on the block's supply, and each wordline carries the lumped `wl32` load of `spice/wl32.spice` at its nominal Metal2 figures. The vectors are 1.5 ns long. With `en` and `h0` high, all low lines are low, then `l0` to `l7` rise one at a time, each as the one before falls, then all fall. Two more vectors hold `l0` high with `en` low, and with `h0` low.

| figure | meaning | row |
|---|---|---|
| `selected_pct` | lowest selected wordline in the last 100 ps of each vector, % of `vdd` | at least 90 |
| `unselected_pct` | highest wordline that must be low, in the same windows | at most 10 |
| `en_low_pct` | highest wordline with `en` low | at most 10 |
| `high_low_pct` | highest wordline with `h0` low | at most 10 |
| `wl0_rise_ps`, `wl0_fall_ps`, `wl7_rise_ps`, `wl7_fall_ps` | 10% to 90% at the wordline pin | at most 250, the specification's slew limit |
| `wl0_on_ps`, `wl0_off_ps`, `wl7_on_ps`, `wl7_off_ps` | from the line pin at 50% to the wordline at 50%, rising and falling | printed only |

The `pitch` bench reads the `wl` labels of `build/gds/emprow_rowdec6.gds` with `benches/pitch.py` and prints `wl_pitch_um`, the largest distance between neighbouring wordline pins, for the specification's stretch row `pitch`. It runs once, because no corner moves a drawn pin. It fails on a missing or unreadable layout, a gap in the pin numbers, a repeated pin and a block with fewer than two pins. On the decoder the largest step is 81.4 um, from `wl31` to `wl32` across the span of the front end, and every other step is 2.5 um, so the stretch row of 2.5 um is missed by the floorplan (`stretch:pitch`).

## Predecoder testbench

`benches/predec.sp` runs both predecoders and the `en` buffer at each corner on their extracted netlists. `xschem/predec.tcl` types out their schematics and symbols from the same row plan as the layout (`emprow::predec_rows`, `emprow::enbuf_rows`), and the testbench `xschem/predec_tb.sch`. Each address pin and `en` is driven by a bench inverter of four minimum sizes on the blocks' supply, through a 0 V source that senses the pin's current. The input ramp is 30 ps. Each line carries a lumped capacitor of eight row gate inputs of `sizing/sg13g2.tcl`, scaled from the characterised NAND3 to the row gate's size, and its group's wire from `sizing/rowdec6_wl32.tcl` (71.06 fF on a low line, 57.34 fF on a high line). `en_line` carries the 64 row gates' inputs next to `vss` and 160 um of track (384.5 fF). The loads take the TT figures at every corner, because the sign-off passes a deck only `vdd` and the temperature. The vectors are 1 ns long and step both groups through the codes 0 to 7, then 0, 1 and 0. In the last vector `a_b0` and `a_b3` arrive 40 ps late, so both pins of bit 0 (and of bit 3) are low for 40 ps.

| figure | meaning | row |
|---|---|---|
| `low_selected_pct`, `high_selected_pct` | lowest selected line in the last 100 ps of each vector, % of `vdd` | at least 90 |
| `low_unselected_pct`, `high_unselected_pct` | highest line that must be low, in the same windows | at most 10 |
| `low_pin_ff`, `high_pin_ff` | largest address pin capacitance, the charge of a rising and a falling edge over `vdd` | at most 16, the architecture's budget |
| `low_rise_ps`, `low_fall_ps`, `high_rise_ps`, `high_fall_ps` | address pin at 50% to line at 50%, the worst code for each line edge | stretch, at most the SS estimate of stages 1 to 3 plus 15% |
| `en_high_pct`, `en_low_pct` | lowest `en_line` with `en` high, highest with `en` low | at least 90, at most 10 |
| `en_rise_ps`, `en_fall_ps` | `en` at 50% to `en_line` at 50% | printed only |
| `skew_glitch_pct` | highest line other than the old and new one in the skewed vector | printed only |

The planted fault `address_short` joins the `a0` and `a_b0` pins with Metal2 at the bottom edge of `emprow_predec3_low`, and `lvs` catches it.

## Filter testbench

`benches/filter.sp` runs `emprow_filter_half` at each corner on its extracted netlist. `xschem/filter.tcl` types out its testbench `xschem/filter_tb.sch`. A `.control` block runs the DC sweep and the AC point and prints the figures, because with both analyses written as dot commands the AC measures did not print.

| figure | meaning | row |
|---|---|---|
| `resistance_ohm` | DC resistance from `vdd` to `vdd_int`, from the drop at 0 and 100 uA drawn from `vdd_int`, so that the gate leakage cancels | 185 to 285 |
| `capacitance_pf` | small-signal capacitance at `vdd` with `vdd_int` free, Im(I) / (2 pi f V) at 100 kHz, where the 8 ns time constant lowers it by less than 0.01% | 28 to 44 |
| `leakage_na` | DC current from `vdd` at `vdd` with `vdd_int` unloaded | stretch, at most 75 at TT |

The bounds hold the half of 35 pF and 228.6 ohm with room for the spread of the `rppd` (+12% at SS, -10% at FF), so that a half drawn with half its capacitance or a bypassed resistor fails. The leakage bound is half of the 150 nA that the filter study allots to the whole filter. `tests/test_filter_bench.py` runs the deck once at TT on a fresh extraction and holds each figure within 10% of its hand value from `study/filter_devices.tcl` and the drawn areas. The planted fault `filter_resistor_bypassed` draws Metal1 across the resistor, so `vdd` and `vdd_int` merge, and `lvs` catches it.

## Sizing

`tcl/emprow/sizing.tcl` (package `emprow::sizing`) sizes the decoder path by logical effort, with each stage's branching and wire, and sizes stage 4 for each predecoder group's own line. `make char` measures its constants on SG13G2 at TT, SS and FF, each against a second method, and writes them to `sizing/sg13g2.tcl`. `sizing/rowdec6.tcl` then writes the stage sizes for the `wl32` load, with the estimated delay at each corner, to `sizing/rowdec6_wl32.tcl`. `doc/sizing.md` explains the benches and sets the SG13G2 result beside the reference's hand design.

## Study

`study/` types out flat SPICE netlists of the whole decoder from a sizes file of `sizing/rowdec6.tcl`, with the line field's wire and coupling from `sizing/sg13g2.tcl`, and the prototype `delay`, `glitch` and `droop` decks that run on them. `make study` sizes and simulates every topology and supply filter of the study at TT, SS and FF, one ngspice run per folder and core, and writes `study/results.md`. It takes about an hour on six to eight cores and is not part of CI. `doc/study.md` gives the choice and the figures behind it.

| file | holds |
|---|---|
| `study/decoder.tcl` | the netlist of the predecoders, the `en` buffer, the 64 rows and the line field |
| `study/benches.tcl` | the prototype decks, committed in `benches/study/` by `study/decks.tcl` |
| `study/write.tcl` | one run folder per bench and corner, with an ideal filter, the kit's devices, the two drawn filter halves or none |
| `study/study.tcl` | the list of runs of the study |
| `study/devices.tcl` | the benches of the filter's devices, collected into `study/filter_devices.tcl` |
| `study/report.py` | the tables of `study/results.md` |
| `study/driver.tcl` | the short deck of the row gate and the wordline driver on `wl32`, at full and half driver width |

The topology study types out each decoder with one gate of each size. With `-form drawn`, `study/write.tcl` types out the topology that the layout draws (five stages, no input buffer, a NAND3 row gate) in the layout's form instead. Its predecode gates, line drivers and `en` buffer then follow the layout's plans (`emprow::predec_rows` and `emprow::enbuf_rows`): each copied stage is placed as its copies, and every gate takes the widths and fingers of its drawn cell. Each predecode gate takes the next tap of each of its literals, as in the plain form, so the wire estimate is the same in both forms. `-filter halves` places two `emprow_filter_half` from their plan (`emprow::filter_plan`). The filter candidates of `make study-filter` all run on the drawn form, and the chosen filter `c70` is the two halves.

`tests/test_rowdec_match.py` holds the study netlist of `sizing/rowdec6_wl32.tcl` with `c70` to the decoder's schematic. It reads the decoder's LVS netlists that `make netlist` writes, shorts every wire resistor of the study netlist and leaves out its wire capacitors, and flattens both. netgen, with the kit's set-up, must then find a unique match with equal properties, and the devices must also be equal one by one, because netgen merges parallel devices and ignores `ng`. A study netlist with one width changed or one gate moved to another line must not match. Each side holds 734 devices: 354 NMOS, 372 PMOS, two rppd and six MIM plates.

## Own checks

`checks/latchup.py LAYOUT [--cell NAME] [--ring] [--tap-rule UM] [--frames PATTERN] [--well-supply NET] [--no-nmos]` reads a GDS layout, flattened from its top cell, and measures every part of every diffusion against the kit's latch-up rules and the design's tap rule. It takes the sets as the kit's KLayout deck does. N+ is Activ under neither pSD nor the nSD block, because SG13G2 draws no nSD over NMOS diffusion, and P+ is Activ under pSD. A substrate tie is P+ outside the n-well and a well tie is N+ inside it. A tie counts only where one of its contacts sits under Metal1 that reaches a label of its supply in the top cell through the metal and via stack (`vss` for a substrate tie, and `vdd` or the net that `--well-supply` names for a well tie). The kit's deck flags an N+ shape only when no part of it is within 20 um of a tie. This check is stricter, because it measures the farthest point of every part with the true Euclidean distance.

The tap rule is measured inside frames. `--frames PATTERN` names the cells whose placed instances are the frames, and each frame is the box of that cell's prBoundary (189/4), which Magic writes from the cell's fixed bounding box. A diffusion in a frame is measured only to the ties that overlap the frame. In a row column the frames are the slices (`--frames 'emprow_slice_*'`), and the ties that overlap a slice are exactly those of its pair, because each tap stops 0.24 um short of the pair's edges. The rest of the block is one more frame, measured to the ties that overlap no frame, and without `--frames` the whole block is one frame. A pattern that matches no placed cell, or a matched cell with no prBoundary, stops the check. P+ is measured only to the ties of its own n-well.

| rule | holds |
|---|---|
| `LU.b` | every part of N+ outside an n-well lies within 20 um of a substrate tie |
| `LU.a` | every part of P+ inside an n-well lies within 20 um of a well tie in the same n-well |
| `TAP` | both lie within the design's tap rule (4 um unless `--tap-rule` says otherwise) of a tie of their kind in their own frame, one line for each frame and kind at its farthest point |
| `WELL` | every n-well holds a well tie |
| `FLOAT` | every tie has a contact under Metal1 on its supply |
| `TIE` | no part of a tie lies more than 6 um from one of its contacts on its supply (LU.d1) |
| `EMPTY` | the layout has N+ outside an n-well and a substrate tie, and a well tie wherever an n-well is drawn |
| `NMOS` | with `--no-nmos`, in place of the empty N+ set, the layout has no N+ outside an n-well |
| `RING` | with `--ring`, exactly one closed p+ ring surrounds every other diffusion and n-well, with no part more than 6 um from a contact (LU.d1), and its Metal1 is a closed loop that reaches a `vss` label through the metal stack |

With `--ring`, the ring is judged by its `RING` lines and left out of the `FLOAT` and `TIE` lines. The check prints, for the log, the farthest N+ and P+ of each frame, and before the count line the farthest of each kind with its frame. In `emprow_rows8` these are 2.02 um for N+ and 2.25 um for P+, both in the slice of row 0 and the same in every slice (`make layout-checks` at the working tree of issue 23).

`checks/wide_metal.py LAYOUT [--cell NAME]` applies the space beside wide lines: 0.22 um on Metal1 beside a line wider than 0.3 um over a parallel run above 1 um (M1.e), 0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um over a run above 1 um (M2.e to M5.e), 0.6 um where width and run both pass 10 um (M1.f to M5.f), and 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um (TM2.bR, a recommended rule of the kit). A wide line is found as the kit's deck finds it, by sizing the layer down and up by half the width. Unlike the kit's deck, the check also flags two wide lines that face each other and a notch inside one wide polygon. A layout with no metal passes.

Both scripts print one line for each violation, with its rule and location, grouped by rule and worst first within a rule, and end with a count line such as `latchup: 0 violations in emprow_rows8_ring`. They exit with 1 when the count is not zero, and with 2 when they cannot run (a missing or unreadable layout, no top cell or more than one, an unknown `--cell`, a frame pattern that finds nothing).

`make layout-checks` runs both on every layout that the sign-off lists, and `.ci/run` fails when it fails. The tap rule belongs to the decoder's slice pairs, so it holds on the blocks, and the standalone cells are held to the kit's 20 um only. Three of them would miss it on their own: `emprow_inv_20`, `emprow_nand2_10` and `emprow_nand3_6p66` have diffusion 6.33 um from their ties, whose strips run along the cell's rails (`signoff/pending`, `miss:tap-rule-cells`). The ring rule holds on the blocks drawn with `emprow::ring`. The row columns are checked with the slices as frames, and the predecoders and the `en` buffer with their rows as frames. The supply filter holds no NMOS and ties its n-well to `vdd_int`, so it is checked with `--no-nmos --well-supply vdd_int` as one frame, and its farthest P+ lies 3.34 um from a well tie. Extraction can't see a missing ring or missing taps, so three planted faults are caught by this check on `emprow_rows8_ring`: `guard_ring_deleted` (the ring left out) by `RING: no closed p+ ring around the block`, `well_taps_deleted` (`emprow::tap` draws no ties) by `EMPTY: no well tie`, and `pair_taps_deleted` (no tap over rows 2 and 3) by the `TAP at` lines of those two slices. `tests/test_latchup.py` and `tests/test_wide_metal.py` draw their layouts with `tests/cases/latchup_layouts.py` and `tests/cases/wide_metal_layouts.py` when they run, and hold each rule just inside and just past its limit. One LU.b case and one M1.e case also go through the kit's own deck, which must flag the same shape.

`checks/device_types.py NETLIST ...` reads SPICE netlists and fails, naming each line, on any device that is not `sg13_lv_nmos`, `sg13_lv_pmos`, the MIM capacitor `cap_cmim` or a kit resistor (`rppd`, `rsil`, `rhigh`), and on a file that is missing or cannot be read. Wires, sources and parasitic R and C are counted and not judged, so an ideal filter element in a study netlist passes it. An xschem LVS netlist writes a kit resistor as an R element whose model and body node follow in a comment that netgen reads (`$SUB=vss $[rppd]`), and a MIM plate as a C element of model `cap_cmim`. The check counts both as the kit devices that they name, and fails any other model named that way. `tests/test_device_types.py` runs it on the schematic netlists, on study netlists and on a fresh extraction of every layout that the sign-off lists.

## Make targets

| target | does |
|---|---|
| `make gds` | draws every listed cell and block in Magic into `build/gds/`, and adds the EXTBlock of each `rppd` with `layout/extblock.py` |
| `make netlist` | writes the schematics with `xschem/cells.tcl`, `xschem/rows.tcl`, `xschem/predec.tcl`, `xschem/filter.tcl` and `xschem/rowdec.tcl` and their netlists into `build/netlist/` |
| `make bench` | writes the testbench decks `cells.sp`, `rows.sp`, `predec.sp`, `filter.sp`, `function_lower.sp`, `function_upper.sp` and `pins.sp` from their xschem schematics into `build/bench/` |
| `make views` | copies the typed-out schematics, symbols and decks over the committed ones |
| `make char` | measures the sizing constants into `build/char/`, with a field solve of the Metal2 cross-section (`sizing/char/field.py`) as the second method of the Metal2 lines, and copies `sg13g2.tcl`, `comparison.md` and `rowdec6_wl32.tcl` into `sizing/` |
| `make study-decks` | writes the prototype decks and the filter device figures into `build/study/` |
| `make study` | the whole study, then copies `results.md`, `filter_devices.tcl` and the prototype decks over the committed ones |
| `make study-filter` | the supply filter candidates on the chosen topology into `build/study/filter/`, then copies `candidates.md` into `study/` |
| `make drc`, `make lvs`, `make pex` | one group of the sign-off checks, on what was just built |
| `make signoff` | the layouts, netlists and testbench, the characterisation runs into `build/char/` and `make study-decks`, then `signoff run signoff/emprow.toml` and `benches/pin_compare.py`, and prints `signoff/pending` |
| `make check` | the generator and sizing tests in Magic and `tclsh`, the characterisation checks, the cell, row column and predecoder testbench tests in ngspice (the last also on a predecoder extracted with its capacitance), the pitch bench on drawn test layouts, one run of each prototype deck at TT, the supply figures and the short deck of the halved wordline driver at TT, SS and FF, the device check `checks/device_types.py` on the schematic, study and extracted netlists, and the latch-up and wide-metal checks on drawn test layouts |
| `make layout-checks` | the own latch-up and wide-metal checks on every layout in `build/gds/` that the sign-off lists |
| `make test` | `make check`, `make signoff` and `make layout-checks` |

## Tools

emprow needs Magic, xschem, ngspice 45, netgen, KLayout with the kit's DRC and LVS decks, the `signoff` command, Tcl 8.6 with tcltest, and Python with pytest and numpy. The PDK is found through `PDK_ROOT`, and every tool is run with `PDK=ihp-sg13g2`.

## Documents

`doc/design_review.rst` lists the findings of the three design reviews and the test or run that covers each. The short decks that tried the second review's cases are in `spice/review/`, with `fo4_drive.sp`, which compares ways of driving a cell under test (typed out by `fo4_drive.tcl`), and `ng_gate_charge.sp`, which shows the lower gate charge of a folded device in the kit's model. `doc/sizing.md` describes the sizing and its constants, and holds the rule for the input edge of every delay bench. `doc/study.md` gives the topology and supply filter chosen for the decoder, with the runs behind the choice. `doc/runs.md` records how long the whole sign-off takes, the fan-out-of-4 delay of each row cell and the figures of the row column.
