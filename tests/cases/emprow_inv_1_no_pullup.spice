* Minimum inverter whose PMOS never conducts, for the logic measurement test
.subckt emprow_inv_1 a y vdd vss
MM1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MM2 y vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends
