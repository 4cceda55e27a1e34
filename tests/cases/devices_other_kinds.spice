* Devices of kinds that the block does not hold
.subckt other a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
MHV y a vss vss sg13_hv_nmos w=0.30u l=0.45u
D1 vss a dantenna w=0.78u l=0.78u
Q1 vdd a y npn13G2 we=0.07u le=0.9u
L1 y vss 1n
.ends
