* wl32 load with and without a channel

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2

* Access pair of one cell
.subckt cell wl vdd q
X1 vdd wl q 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
X2 vdd wl vdd 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends

.subckt quad wl vdd q
X1 wl vdd q cell
X2 wl vdd q cell
X3 wl vdd q cell
X4 wl vdd q cell
.ends

.subckt wl32 wl vdd q
X1 wl vdd q quad
X2 wl vdd q quad
X3 wl vdd q quad
X4 wl vdd q quad
X5 wl vdd q quad
X6 wl vdd q quad
X7 wl vdd q quad
X8 wl vdd q quad
.ends

.subckt inv a y vdd
X1 y a 0 0 sg13_lv_nmos w=2.23u l=0.13u ng=2
X2 y a vdd vdd sg13_lv_pmos w=4.46u l=0.13u ng=2
.ends

* Supplies
* Load A ties the storage node to vdd, load B holds it at 0 V through Vq.
Vdd vdd 0 {vdd}
Vq q 0 0

* Ramp straight into each load
Vramp_a ramp_a 0 pwl(0 0 100p 0 130p {vdd})
Vramp_b ramp_b 0 pwl(0 0 100p 0 130p {vdd})
Xramp_a ramp_a vdd vdd wl32
Xramp_b ramp_b vdd q wl32

* Drive each load from the wordline inverter
Vin in 0 pulse({vdd} 0 100p 30p 30p 0.8n 4n)
Xdrive_a in wl_a vdd inv
Xdrive_b in wl_b vdd inv
Xload_a wl_a vdd vdd wl32
Xload_b wl_b vdd q wl32

.control
set num_threads=1
tran 0.5p 1.6n

* Integrate the wordline current
* Take the charge from the ramp sources. Vq and Vdd carry the channel current
* of load B and say nothing about the gate charge.
meas tran q_a integ i(vramp_a) from=0 to=0.8n
meas tran q_b integ i(vramp_b) from=0 to=0.8n
meas tran i_end_a find i(vramp_a) at=0.8n
meas tran i_end_b find i(vramp_b) at=0.8n
let cap_a_ff = -q_a/1.2*1e15
let cap_b_ff = -q_b/1.2*1e15
let cap_delta_ff = cap_b_ff - cap_a_ff
let cap_per_gate_a_ff = cap_a_ff/64
let cap_per_gate_b_ff = cap_b_ff/64
let residual_a_na = i_end_a*1e9
let residual_b_na = i_end_b*1e9

* Time the driven wordlines
meas tran td_a trig v(in) val=0.6 fall=1 targ v(wl_a) val=0.6 rise=1
meas tran td_b trig v(in) val=0.6 fall=1 targ v(wl_b) val=0.6 rise=1
meas tran tr_a trig v(wl_a) val=0.12 rise=1 targ v(wl_a) val=1.08 rise=1
meas tran tr_b trig v(wl_b) val=0.12 rise=1 targ v(wl_b) val=1.08 rise=1
meas tran tf_a trig v(in) val=0.6 rise=1 targ v(wl_a) val=0.6 fall=1
meas tran tf_b trig v(in) val=0.6 rise=1 targ v(wl_b) val=0.6 fall=1
let delay_a_ps = td_a*1e12
let delay_b_ps = td_b*1e12
let delay_delta_ps = delay_b_ps - delay_a_ps
let rise_a_ps = tr_a*1e12
let rise_b_ps = tr_b*1e12
let rise_delta_ps = rise_b_ps - rise_a_ps
let fall_delay_a_ps = tf_a*1e12
let fall_delay_b_ps = tf_b*1e12

* Report
echo
print cap_a_ff cap_b_ff cap_delta_ff cap_per_gate_a_ff cap_per_gate_b_ff
print residual_a_na residual_b_na
print delay_a_ps delay_b_ps delay_delta_ps
print rise_a_ps rise_b_ps rise_delta_ps
print fall_delay_a_ps fall_delay_b_ps
quit
.endc

.end
