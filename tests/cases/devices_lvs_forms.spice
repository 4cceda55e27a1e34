* Filter in the forms of an xschem LVS netlist
.subckt lvs_filter vdd vdd_int vss
RR1 vdd vdd_int 228.6 $SUB=vss $[rppd] w=10u l=8.625u b=0 m=1
MM1 vdd_int vss vdd_int vdd_int sg13_lv_pmos w=21.265u l=5u ng=1 m=1
CC1 vdd_int vss cap_cmim w=20.865u l=246.605u m=1
Rwire vdd_int vss 1e9 $ a plain resistor with a comment
.ends
