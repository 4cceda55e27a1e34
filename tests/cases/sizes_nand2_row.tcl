# Stage sizes of a path whose row gate is a NAND2
set rowdec6_wl32 {}
dict set rowdec6_wl32 gates {inv nand3 inv nand2 inv}
dict set rowdec6_wl32 row_skew 1.0
dict set rowdec6_wl32 track_space_um 0.63
dict set rowdec6_wl32 low size {8.000 3.590 12.284 1.873 5.993}
dict set rowdec6_wl32 high size {8.000 3.339 10.682 1.873 5.993}
