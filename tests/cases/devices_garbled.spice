* Inverter whose pull-up lost its nodes and its continuation mark
.subckt garbled_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
MP y a vdd
w=0.60u l=0.13u ng=1
.ends
