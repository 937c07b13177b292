gc_lsup and gc_lsdn testbench: delays, edges, currents and VDDD off

.include $ROOT/ip/gc_lsup.spice
.include $ROOT/ip/gc_lsdn.spice

* separate supplies for each shifter
VDDD_UP vddd_up 0 {vddd}
VDDA_UP vdda_up 0 {vdd}
VDDD_DN vddd_dn 0 {vddd}
VDDA_DN vdda_dn 0 {vdd}

* one input pulse each, 1 ns edges
VA a 0 pwl(0 0 50n 0 51n {vddd} 150n {vddd} 151n 0)
VB b 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0)

XUP vddd_up vdda_up 0 a y gc_lsup
XDN vddd_dn vdda_dn 0 b z gc_lsdn
CUP y 0 50f
CDN z 0 50f

* twelve up shifters as in gc_analog, VDDA ramped with VDDD off
* VDDD comes up at 110 us and A follows it at 112 us. Both fall together at 120 us,
* as when the logic supply is gated with the input high.
VDDD_OFF vddd_off 0 pwl(0 0 110u 0 111u {vddd} 120u {vddd} 121u 0)
VDDA_OFF vdda_off 0 pwl(0 0 100u {vdd})
VA_OFF a_off 0 pwl(0 0 112u 0 112.001u {vddd} 120u {vddd} 121u 0)
XOFF1 vddd_off vdda_off 0 a_off y1 gc_lsup
XOFF2 vddd_off vdda_off 0 a_off y2 gc_lsup
XOFF3 vddd_off vdda_off 0 a_off y3 gc_lsup
XOFF4 vddd_off vdda_off 0 a_off y4 gc_lsup
XOFF5 vddd_off vdda_off 0 a_off y5 gc_lsup
XOFF6 vddd_off vdda_off 0 a_off y6 gc_lsup
XOFF7 vddd_off vdda_off 0 a_off y7 gc_lsup
XOFF8 vddd_off vdda_off 0 a_off y8 gc_lsup
XOFF9 vddd_off vdda_off 0 a_off y9 gc_lsup
XOFF10 vddd_off vdda_off 0 a_off y10 gc_lsup
XOFF11 vddd_off vdda_off 0 a_off y11 gc_lsup
XOFF12 vddd_off vdda_off 0 a_off y12 gc_lsup
C1 y1 0 50f
C2 y2 0 50f
C3 y3 0 50f
C4 y4 0 50f
C5 y5 0 50f
C6 y6 0 50f
C7 y7 0 50f
C8 y8 0 50f
C9 y9 0 50f
C10 y10 0 50f
C11 y11 0 50f
C12 y12 0 50f

.control
set num_threads=1
echo "lshift: running one input pulse"
tran 10p 400n 0 50p
let half_a = v(vddd_up)[0]/2
let half_y = v(vdda_up)[0]/2
let half_b = v(vdda_dn)[0]/2
let half_z = v(vddd_dn)[0]/2
let y_lo = v(vdda_up)[0]*0.1
let y_hi = v(vdda_up)[0]*0.9

* mark every measure as missing until it is found
let lsup_rise = -1
let lsup_fall = -1
let lsdn_rise = -1
let lsdn_fall = -1
let lsup_tr = -1
let lsup_tf = -1

* delays
meas tran lsup_rise trig v(a) val=$&half_a rise=1 targ v(y) val=$&half_y rise=1
meas tran lsup_fall trig v(a) val=$&half_a fall=1 targ v(y) val=$&half_y fall=1
meas tran lsdn_rise trig v(b) val=$&half_b rise=1 targ v(z) val=$&half_z rise=1
meas tran lsdn_fall trig v(b) val=$&half_b fall=1 targ v(z) val=$&half_z fall=1

* output edges of the up shifter
meas tran lsup_tr trig v(y) val=$&y_lo rise=1 targ v(y) val=$&y_hi rise=1
meas tran lsup_tf trig v(y) val=$&y_hi fall=1 targ v(y) val=$&y_lo fall=1

* settled currents with the input high and with it low
meas tran up_hi avg i(vdda_up) from=120n to=145n
meas tran up_hi_d avg i(vddd_up) from=120n to=145n
meas tran up_lo avg i(vdda_up) from=220n to=245n
meas tran up_lo_d avg i(vddd_up) from=220n to=245n
meas tran dn_hi avg i(vdda_dn) from=120n to=145n
meas tran dn_hi_d avg i(vddd_dn) from=120n to=145n
meas tran dn_lo avg i(vdda_dn) from=220n to=245n
meas tran dn_lo_d avg i(vddd_dn) from=220n to=245n

* print only the delays that were found
if lsup_rise > 0
  let lsup_rise_ns = lsup_rise*1e9
  echo "lsup_rise_ns = $&lsup_rise_ns"
end
if lsup_fall > 0
  let lsup_fall_ns = lsup_fall*1e9
  echo "lsup_fall_ns = $&lsup_fall_ns"
end
if lsdn_rise > 0
  let lsdn_rise_ns = lsdn_rise*1e9
  echo "lsdn_rise_ns = $&lsdn_rise_ns"
end
if lsdn_fall > 0
  let lsdn_fall_ns = lsdn_fall*1e9
  echo "lsdn_fall_ns = $&lsdn_fall_ns"
end
if lsup_tr > 0 and lsup_tf > 0
  let lsup_edge_ns = max(lsup_tr, lsup_tf)*1e9
  echo "lsup_edge_ns = $&lsup_edge_ns"
end
let lsup_static_na = max(abs(up_hi) + abs(up_hi_d), abs(up_lo) + abs(up_lo_d))*1e9
let lsdn_static_na = max(abs(dn_hi) + abs(dn_hi_d), abs(dn_lo) + abs(dn_lo_d))*1e9
echo "lsup_static_na = $&lsup_static_na"
echo "lsdn_static_na = $&lsdn_static_na"

echo "lshift: ramping VDDA with VDDD off, then gating VDDD"
tran 20n 140u
let missing = 1e30
let off_peak = 0
let gated_peak = 0
let off_found = 1
let gated_found = 1

* highest output of the twelve during the ramp and after VDDD is gated
foreach n 1 2 3 4 5 6 7 8 9 10 11 12
  let off_max_$n = missing
  let gated_max_$n = missing
  meas tran off_max_$n max v(y$n) from=0 to=110u
  meas tran gated_max_$n max v(y$n) from=135u to=140u
  if off_max_$n = missing
    let off_found = 0
  else
    let off_peak = max(off_peak, abs(off_max_$n))
  end
  if gated_max_$n = missing
    let gated_found = 0
  else
    let gated_peak = max(gated_peak, abs(gated_max_$n))
  end
end

* first output while VDDD and A are up
let on_min = missing
meas tran on_min min v(y1) from=115u to=119u

* VDDA current of the twelve, settled, with VDDD off and with A high
let off_idd = missing
let high_idd = missing
meas tran off_idd avg i(vdda_off) from=105u to=110u
meas tran high_idd avg i(vdda_off) from=118u to=120u

if off_found > 0
  echo "lsup_off_v = $&off_peak"
end
if off_idd < missing
  let lsup_off_na = abs(off_idd)*1e9
  echo "lsup_off_na = $&lsup_off_na"
end
if high_idd < missing
  let lsup_high_na = abs(high_idd)*1e9/12
  echo "lsup_high_na = $&lsup_high_na"
end
if on_min < missing
  echo "lsup_on_v = $&on_min"
end
if gated_found > 0
  echo "lsup_gated_v = $&gated_peak"
end
.endc
.end
