.subckt cells_tb
Vdd vdd 0 {vdd}
.ends
.end
