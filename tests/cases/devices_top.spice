* Two inverters of devices_good.spice and a decoupling capacitor
xfirst in mid vdd vss good_inv
xsecond mid out vdd vss good_inv
Xdecouple vdd vss cap_cmim w=10u l=10u
