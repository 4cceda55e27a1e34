* Filter and inverters of kit devices only
.include models.lib
.lib cornerMOSlv.lib mos_tt
.param wn=0.30u wp=0.60u
.global vdd vss

.subckt good_inv a y vdd vss
MN1 y a vss vss sg13_lv_nmos
+ w={wn} l=0.13u ng=1 m=1
* the pull-up's model follows on the next line
XP1 y a vdd vdd
+ sg13_lv_pmos w={wp} l = 0.13u ng=1 $ spaces around one equals sign
.ends

.subckt good_filter vdd vdd_int vss
Xres vdd vdd_int vss rppd w=10u l=2.842u b=0
Xsil vdd vdd_int vss rsil w=1u l=2u
Xhigh vdd vdd_int vss rhigh w=1u l=2u
Xcap vdd_int vss vdd_int vdd_int sg13_lv_pmos w=10u l=5u ng=1 m=146
Xmim1 vdd_int vss cap_cmim w=60.42u l=60.42u
Cwire vdd_int vss 1.5f
Rwire vdd vdd_int {2 * 10}
.ends

xfilter vdd vdd_int vss good_filter
xinv1 in mid vdd_int vss good_inv
xinv2 mid out vdd_int vss good_inv
Vdd vdd 0 1.2
Vin in 0 pulse(0 1.2 1n 30p 30p 1n 2n)
Esense sense 0 out 0 1
Bload out 0 I={v(out) / 1e6}
Iload out 0 0

.control
echo "no device line in here is read"
.endc
.end
