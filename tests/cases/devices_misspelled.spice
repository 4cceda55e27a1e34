* Inverter with a misspelled pull-down
.subckt misspelled_inv a y vdd vss
XN y a vss vss sg13_lv_nmoss w=0.30u l=0.13u ng=1
XP y a vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
.ends
