* Inverter with a thick-oxide pull-up
.subckt hv_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XP y a vdd vdd sg13_hv_pmos w=0.60u l=0.45u ng=1
.ends
