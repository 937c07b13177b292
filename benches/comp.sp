gc_comp testbench: decisions at +-1 mV around 0.9 V, decision time and supply current

.include $ROOT/ip/gc_comp.spice

* supply, enable and strobe
VVDDA vdda 0 {vdd}
VEN en 0 pwl(0 0 20n 0 21n {vdd} 800n {vdd} 801n 0)
VCLK clk 0 pulse(0 {vdd} 100n 0.5n 0.5n 62n 250n)

* input: -1 mV, +1 mV, -1 mV at the first three strobes
VCM cm 0 0.9
VDP inp cm pwl(0 -0.5m 225n -0.5m 226n 0.5m 475n 0.5m 476n -0.5m)
VDN inn cm pwl(0 0.5m 225n 0.5m 226n -0.5m 475n -0.5m 476n 0.5m)

XDUT vdda 0 en clk inp inn out gc_comp
CLOAD out 0 50f

.options method=gear reltol=1e-4

.control
save v(out) v(clk) v(vdda) i(vvdda)
echo "comp: running decisions at -1, +1 and -1 mV"
tran 10p 1000n 0 50p
let half = v(vdda)[0]/2
let high = v(vdda)[0]*0.9
let low = v(vdda)[0]*0.1

* sample the output before and after each strobe ends
meas tran out1 find v(out) at=190n
meas tran out2 find v(out) at=440n
meas tran out3 find v(out) at=690n
meas tran hold2 find v(out) at=590n
meas tran out_off find v(out) at=900n

* time from strobe to output for both edges
let t_rise = -1
let t_fall = -1
meas tran t_rise trig v(clk) val=$&half rise=2 targ v(out) val=$&half rise=1
meas tran t_fall trig v(clk) val=$&half rise=3 targ v(out) val=$&half fall=1
if t_rise gt 0 and t_fall gt 0
  let t_decide_ns = max(t_rise, t_fall)*1e9
else
  let t_decide_ns = 999
end

* current while strobing at 4 MHz, and after EN is low away from strobe edges
meas tran iavg avg i(vvdda) from=350n to=600n
meas tran ioff avg i(vvdda) from=930n to=1000n
let idd_avg_ua = -iavg*1e6
let idd_off_na = -ioff*1e9

let ok = out1 lt low and out2 gt high and hold2 gt high and out3 lt low and out_off lt low
if ok
  let decision_ok = 1
else
  let decision_ok = 0
end
echo "decision_ok = $&decision_ok"
echo "t_decide_ns = $&t_decide_ns"
echo "idd_avg_ua = $&idd_avg_ua"
echo "idd_off_na = $&idd_off_na"
.endc
.end
