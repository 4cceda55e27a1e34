* Gate charge of a two-finger device against two single devices

.lib cornerMOSlv.lib mos_tt
.temp 27

* Same total width, drain at vdd, gates ramped from 0 to 1.2 V
Vdd vdd 0 1.2
Vfolded folded 0 pwl(0 0 100p 0 175p 1.2)
Vsingle single 0 pwl(0 0 100p 0 175p 1.2)
X1 vdd folded 0 0 sg13_lv_nmos w=2.2u l=0.13u ng=2
X2 vdd single 0 0 sg13_lv_nmos w=1.1u l=0.13u ng=1
X3 vdd single 0 0 sg13_lv_nmos w=1.1u l=0.13u ng=1

.control
set num_threads=1
tran 1p 1n
meas tran q_folded integ i(vfolded) from=0 to=1n
meas tran q_single integ i(vsingle) from=0 to=1n
let ratio = q_folded/q_single
print ratio
quit
.endc

.end
