# Stage sizes cut off in the middle of a line
set rowdec6_wl32 {}
dict set rowdec6_wl32 gates {inv nand3 inv nand3 inv
