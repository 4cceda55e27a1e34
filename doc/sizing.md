# Sizing

The decoder is sized by logical effort, from a unit delay tp0 and the input capacitances of the minimum inverter and the NAND3 measured on SG13G2. The delay equation and the hand design follow EECS 141 SRAM term project, Report 2, Hand Design of the Decoder. The sizing script and the characterisation benches of `make char` are not built yet. They stand in `signoff/pending` as `todo:sizing` and `todo:char`.

## Input edge of delay benches

A gate's delay depends on the edge at its input, and a sharp edge makes every delay look short. Every bench that times a gate, for the sizing or for sign-off, therefore drives the gate under test with the edge of a fan-out-of-4 chain:

- The bench's 30 ps ramp passes through two copies of the cell, and each of them drives the next stage and three side copies.
- Each side copy drives four copies of its own, as it would in a chain.
- The gate under test drives four copies.

The cell testbench `benches/cells.sp` is built this way by `xschem/cells.tcl`, and the characterisation benches must use the same input shaping when they are written.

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
