* Kit devices and an own subcircuit with the wrong number of nodes
.subckt pair a b vss
Xmim a b vss cap_cmim w=10u l=10u
Xres a b rppd w=1u l=2u
MN a b vss sg13_lv_nmos w=0.30u l=0.13u
.ends
xpair a b pair
