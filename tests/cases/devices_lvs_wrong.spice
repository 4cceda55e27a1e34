* Wrong devices in the forms of an xschem LVS netlist
.subckt lvs_wrong vdd vdd_int vss
RR1 vdd vdd_int 228.6 $SUB=vss $[rppdx] w=10u l=8.625u b=0 m=1
RR2 vdd vdd_int 228.6 $[rppd] w=10u l=8.625u b=0 m=1
CC1 vdd_int vss cap_rfcmim w=20.865u l=246.605u m=1
CC2 vdd_int vss sg13_lv_pmos w=1u l=1u
.ends
