* Cell bench delay block of emprow_inv_1 with a single-copy drive
* The DUT input comes from one copy that drives nothing else, as benches/cells.sp had it at commit 0d10901.
* These lines were taken from that deck unchanged, to show that the chain comparison fails on this arrangement.
Vdd vdd 0 {vdd}
Vinv_1_drive inv_1_drive 0 pulse(0 {vdd} 100p 30p 30p 470p 10n)
xinv_1_shape inv_1_drive inv_1_dut_a vdd 0 emprow_inv_1
xinv_1_dut inv_1_dut_a inv_1_dut_y vdd 0 emprow_inv_1
xinv_1_load1 inv_1_dut_y inv_1_load_y1 vdd 0 emprow_inv_1
xinv_1_load2 inv_1_dut_y inv_1_load_y2 vdd 0 emprow_inv_1
xinv_1_load3 inv_1_dut_y inv_1_load_y3 vdd 0 emprow_inv_1
xinv_1_load4 inv_1_dut_y inv_1_load_y4 vdd 0 emprow_inv_1
.tran 1p 4n 0 1p
.meas tran t_inv_1_hl trig v(inv_1_dut_a) val='vdd/2' rise=1 targ v(inv_1_dut_y) val='vdd/2' fall=1
.meas tran t_inv_1_lh trig v(inv_1_dut_a) val='vdd/2' fall=1 targ v(inv_1_dut_y) val='vdd/2' rise=1
.meas tran inv_1_tphl_ps param='t_inv_1_hl*1e12'
.meas tran inv_1_tplh_ps param='t_inv_1_lh*1e12'
.meas tran inv_1_fo4_ps param='max(t_inv_1_hl,t_inv_1_lh)*1e12'
