* Column with wl1 pulled to vss through 30 kohm and wl6 through 300 ohm
.subckt emprow_rows8 l0 l1 l2 l3 l4 l5 l6 l7 h0 h1 h2 h3 h4 h5 h6 h7 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdd vss
*.PININFO l0:I l1:I l2:I l3:I l4:I l5:I l6:I l7:I h0:I h1:I h2:I h3:I h4:I h5:I h6:I h7:I en:I wl0:O wl1:O wl2:O wl3:O wl4:O wl5:O
*+ wl6:O wl7:O vdd:B vss:B
MMN0a n0_1 en vss vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP0a wlb0 en vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN0b n0_2 h0 n0_1 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP0b wlb0 h0 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN0c wlb0 l0 n0_2 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP0c wlb0 l0 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN0wl wl0 wlb0 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 m=1
MMP0wl wl0 wlb0 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1
MMN1a n1_1 en vss vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP1a wlb1 en vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN1b n1_2 h0 n1_1 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP1b wlb1 h0 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN1c wlb1 l1 n1_2 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP1c wlb1 l1 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN1wl wl1 wlb1 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 m=1
MMP1wl wl1 wlb1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1
MMN2a n2_1 en vss vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP2a wlb2 en vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN2b n2_2 h0 n2_1 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP2b wlb2 h0 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN2c wlb2 l2 n2_2 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP2c wlb2 l2 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN2wl wl2 wlb2 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 m=1
MMP2wl wl2 wlb2 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1
MMN3a n3_1 en vss vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP3a wlb3 en vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN3b n3_2 h0 n3_1 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP3b wlb3 h0 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN3c wlb3 l3 n3_2 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP3c wlb3 l3 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN3wl wl3 wlb3 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 m=1
MMP3wl wl3 wlb3 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1
MMN4a n4_1 en vss vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP4a wlb4 en vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN4b n4_2 h0 n4_1 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP4b wlb4 h0 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN4c wlb4 l4 n4_2 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP4c wlb4 l4 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN4wl wl4 wlb4 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 m=1
MMP4wl wl4 wlb4 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1
MMN5a n5_1 en vss vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP5a wlb5 en vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN5b n5_2 h0 n5_1 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP5b wlb5 h0 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN5c wlb5 l5 n5_2 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP5c wlb5 l5 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN5wl wl5 wlb5 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 m=1
MMP5wl wl5 wlb5 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1
MMN6a n6_1 en vss vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP6a wlb6 en vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN6b n6_2 h0 n6_1 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP6b wlb6 h0 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN6c wlb6 l6 n6_2 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP6c wlb6 l6 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN6wl wl6 wlb6 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 m=1
MMP6wl wl6 wlb6 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1
MMN7a n7_1 en vss vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP7a wlb7 en vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN7b n7_2 h0 n7_1 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP7b wlb7 h0 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN7c wlb7 l7 n7_2 vss sg13_lv_nmos w=1.685u l=0.13u ng=1 m=1
MMP7c wlb7 l7 vdd vdd sg13_lv_pmos w=1.125u l=0.13u ng=1 m=1
MMN7wl wl7 wlb7 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 m=1
MMP7wl wl7 wlb7 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1
Rpull_wl1 wl1 vss 30k
Rpull_wl6 wl6 vss 300
.ends
