* Wordline glitch against predecode skew

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2 ramp=60p start=200p

* Forward skew delays the fall of high line 0, reverse skew the rise of low line 1
.param skew_forward=0 skew_reverse=0

* Row gate, pin a at the foot of the stack
.subckt nand3 a b c y vdd
X1 n1 a 0 0 sg13_lv_nmos w=1.825u l=0.13u ng=1
X2 n2 b n1 0 sg13_lv_nmos w=1.825u l=0.13u ng=1
X3 y c n2 0 sg13_lv_nmos w=1.825u l=0.13u ng=1
X4 y a vdd vdd sg13_lv_pmos w=1.22u l=0.13u ng=1
X5 y b vdd vdd sg13_lv_pmos w=1.22u l=0.13u ng=1
X6 y c vdd vdd sg13_lv_pmos w=1.22u l=0.13u ng=1
.ends

.subckt inv a y vdd
X1 y a 0 0 sg13_lv_nmos w=2.23u l=0.13u ng=2
X2 y a vdd vdd sg13_lv_pmos w=4.46u l=0.13u ng=2
.ends

* Wordline, 90 um in three sections with the cells at the far end
.subckt wire near far
R1 near n1 9
C1 n1 0 6f
R2 n1 n2 9
C2 n2 0 6f
R3 n2 far 9
C3 far 0 6f
C4 far 0 40f
.ends

* Supply and predecoded lines
Vdd vdd 0 {vdd}
Vlow low1 0 pwl(0 0 {start+skew_reverse} 0 {start+skew_reverse+ramp} {vdd})
Vhigh high0 0 pwl(0 {vdd} {start+skew_forward} {vdd} {start+skew_forward+ramp} 0)

* Wordline 1 with the low line at the foot of the stack
Xgate_foot low1 high0 vdd row_foot vdd nand3
Xdrive_foot row_foot wl_foot vdd inv
Xwire_foot wl_foot wl_foot_end wire

* Wordline 1 with the low line next to the output
* Keep this copy until the stack order is fixed. The early input at the top
* shares the output charge with the empty inner nodes, so it pulses harder.
Xgate_top vdd high0 low1 row_top vdd nand3
Xdrive_top row_top wl_top vdd inv
Xwire_top wl_top wl_top_end wire

.control
set num_threads=1
compose skew_ps values 0 15 30 45 60 90 120 150

* Sweep the skew both ways
foreach direction forward reverse
  let peak_{$direction}_foot = skew_ps*0
  let peak_{$direction}_top = skew_ps*0
  let index = 0
  foreach skew 0 15 30 45 60 90 120 150
    alterparam skew_forward = 0
    alterparam skew_reverse = 0
    alterparam skew_{$direction} = {$skew}p
    reset
    tran 0.5p 800p
    meas tran max_foot max v(wl_foot)
    meas tran max_top max v(wl_top)
    set foot = "$&max_foot"
    set top = "$&max_top"

    * Keep the peaks in the constants plot across runs
    setplot const
    destroy all
    let foot_pct = 100*$foot/1.2
    let top_pct = 100*$top/1.2
    let peak_{$direction}_foot[index] = foot_pct
    let peak_{$direction}_top[index] = top_pct
    echo "peak_pct_{$direction}_foot_{$skew}ps = $&foot_pct"
    echo "peak_pct_{$direction}_top_{$skew}ps = $&top_pct"
    let index = index + 1
  end
end

* Interpolate the largest skew under each limit
foreach name forward_foot forward_top reverse_foot reverse_top
  foreach limit 10 5
    let peak = peak_$name
    let found = -1
    let index = 1
    while index < length(peak)
      if found < 0 & peak[index-1] < $limit & peak[index] >= $limit
        let found = skew_ps[index-1] + ($limit - peak[index-1])*(skew_ps[index] - skew_ps[index-1])/(peak[index] - peak[index-1])
      end
      let index = index + 1
    end
    if found < 0
      echo "max_skew_ps_{$name}_under_{$limit}pct = >150"
    else
      echo "max_skew_ps_{$name}_under_{$limit}pct = $&found"
    end
  end
end
quit
.endc

.end
