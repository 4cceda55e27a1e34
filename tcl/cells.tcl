# Row cells signed off on their own

# Sizes from EECS 141 SRAM term project, Report 2, Hand Design of the Decoder
set emprow_cells {
    {inv -size 1}
    {inv -size 3.69}
    {inv -size 7.55}
    {inv -size 7.43}
    {nand -inputs 3 -size 2.04}
    {nand -inputs 3 -size 2.03}
    {nand -inputs 2 -size 1}
}

# Cells at the bounds of the generators, and a skewed NAND
lappend emprow_cells \
    {inv -size 20} \
    {nand -inputs 3 -size 0.5} \
    {nand -inputs 3 -size 6.66} \
    {nand -inputs 2 -size 0.5} \
    {nand -inputs 2 -size 10} \
    {nand -inputs 3 -size 2.04 -skew 1.15}

# Blocks signed off with parasitics, drawn after the cells
set emprow_blocks {
    {rows -first 0 -count 8}
    {ring -around emprow_rows8}
    {predec -bits 3 -group low}
    {ring -around emprow_predec3_low}
    {predec -bits 3 -group high}
    {ring -around emprow_predec3_high}
    {enbuf}
    {ring -around emprow_enbuf}
    {filter -c 35p -r 228.6 -pmos 950 -width 24.865 -name emprow_filter_half}
    {rowdec -bits 6 -load wl32}
}
