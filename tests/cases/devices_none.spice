* Wire of one line, with no device
.subckt line a b vss
R1 a mid 12.5
R2 mid b 12.5
C1 mid vss 0.9f
.ends
