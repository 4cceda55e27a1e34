# Stage sizes with a predecode gate too wide for three copies in the row gate slot
# Case for tests/generators_test.tcl, typed from sizing/rowdec6_wl32.tcl with the low predecode size raised to 6

set rowdec6_wl32 {}
dict set rowdec6_wl32 sized_at ss
dict set rowdec6_wl32 first_stage 8
dict set rowdec6_wl32 buffer 0
dict set rowdec6_wl32 row_gate nand3
dict set rowdec6_wl32 skew 1.6
dict set rowdec6_wl32 row_skew 1.0
dict set rowdec6_wl32 track_space_um 0.63
dict set rowdec6_wl32 wire_um {literal 20 low 160 high 80 en 160}

# Stage sizes in minimum inverters, from the address pin to the wordline
dict set rowdec6_wl32 gates {inv nand3 inv nand3 inv}
dict set rowdec6_wl32 low size {8.000 6.000 12.284 1.873 5.993}
dict set rowdec6_wl32 high size {8.000 3.339 10.682 1.873 5.993}
dict set rowdec6_wl32 en size {8.000 42.546}

# Stage efforts at ss
dict set rowdec6_wl32 low effort {3.422 3.422 3.422 3.200 3.200}
dict set rowdec6_wl32 high effort {3.200 3.200 3.200 3.200 3.200}

# Estimated delay in ps, tp0 x (sum of p + stage efforts), no droop
dict set rowdec6_wl32 delay_ps tt low  358.3
dict set rowdec6_wl32 delay_ps tt high 349.6
dict set rowdec6_wl32 delay_ps ss low  585.6
dict set rowdec6_wl32 delay_ps ss high 570.0
dict set rowdec6_wl32 delay_ps ff low  230.8
dict set rowdec6_wl32 delay_ps ff high 225.7
