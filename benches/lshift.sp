gc_lsup and gc_lsdn testbench: delays, edges and static currents

.include $ROOT/ip/gc_lsup.spice
.include $ROOT/ip/gc_lsdn.spice

* separate supplies for each shifter
VDDD_UP vddd_up 0 {vddd}
VDDA_UP vdda_up 0 {vdd}
VDDD_DN vddd_dn 0 {vddd}
VDDA_DN vdda_dn 0 {vdd}

* inputs with 1 ns edges
VA a 0 pulse(0 {vddd} 50n 1n 1n 99n 200n)
VB b 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)

XUP vddd_up vdda_up 0 a y gc_lsup
XDN vddd_dn vdda_dn 0 b z gc_lsdn
CUP y 0 50f
CDN z 0 50f

.control
echo "lshift: running two input pulses"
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

let found = lsup_rise gt 0 and lsup_fall gt 0 and lsdn_rise gt 0 and lsdn_fall gt 0 and lsup_tr gt 0 and lsup_tf gt 0
let lsup_rise_ns = lsup_rise*1e9
let lsup_fall_ns = lsup_fall*1e9
let lsdn_rise_ns = lsdn_rise*1e9
let lsdn_fall_ns = lsdn_fall*1e9
let lsup_edge_ns = max(lsup_tr, lsup_tf)*1e9
let lsup_static_na = max(abs(up_hi) + abs(up_hi_d), abs(up_lo) + abs(up_lo_d))*1e9
let lsdn_static_na = max(abs(dn_hi) + abs(dn_hi_d), abs(dn_lo) + abs(dn_lo_d))*1e9
echo "measures_found = $&found"
echo "lsup_rise_ns = $&lsup_rise_ns"
echo "lsup_fall_ns = $&lsup_fall_ns"
echo "lsdn_rise_ns = $&lsdn_rise_ns"
echo "lsdn_fall_ns = $&lsdn_fall_ns"
echo "lsup_edge_ns = $&lsup_edge_ns"
echo "lsup_static_na = $&lsup_static_na"
echo "lsdn_static_na = $&lsdn_static_na"
.endc
.end
