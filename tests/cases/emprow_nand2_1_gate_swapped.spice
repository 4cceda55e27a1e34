* NAND2 whose upper NMOS takes input a in place of b, for the logic measurement test
.subckt emprow_nand2_1 a b y vdd vss
MMN1 n1 a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MMP1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MMN2 y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MMP2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends
