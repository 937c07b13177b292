* gc_bias start-up testbench
.options method=gear reltol=1e-4

* supply ramp, then enable
Vdd vdda 0 pwl(0 0 1u {vdd})
Vbias vdda vdda_bias 0
Ven en 0 pwl(0 0 1.5u 0 1.51u {vdd})

* hold outputs at their usual pin voltages
Vib1 ib1 0 {vdd-1}
Vib2 ib2 0 {vdd-1}
Vib3 ib3 0 {vdd-1}
Vib4 ib4 0 {vdd-1}
Viy1 iy1 0 2.0
Viy2 iy2 0 2.0
Viy3 iy3 0 2.0
Viy4 iy4 0 2.0
Vicmx icmx 0 {vdd-1}
Vicmy icmy 0 {vdd-1}
Vicmm icmm 0 {vdd-1}
Viref iref 0 1.0

Xbias vdda_bias 0 en ib1 ib2 ib3 ib4 iy1 iy2 iy3 iy4 vcasn vcasp icmx icmy icmm iref gc_bias

.control
set num_threads=1
echo "bench: start-up transient"
tran 2n 8u
let iref = i(Viref)
meas tran iref_final avg iref from=7u to=8u
meas tran idd_off avg i(Vbias) from=1.2u to=1.4u
meas tran idd_on avg i(Vbias) from=7u to=8u
meas tran ib_final avg i(Vib1) from=7u to=8u
meas tran iy_final avg i(Viy1) from=7u to=8u
let iref_norm = iref/iref_final
meas tran t_low when iref_norm=0.95 cross=last
meas tran t_high when iref_norm=1.05 cross=last
let t_last = t_low
if t_high > t_low
let t_last = t_high
end
let t_start = (t_last - 1.505e-6)*1e6
let iref_ua = iref_final*1e6
let ib_ua = -ib_final*1e6
let iy_ua = iy_final*1e6
let idd_on_ua = idd_on*1e6
let idd_off_ua = idd_off*1e6
meas tran vcn avg v(vcasn) from=7u to=8u
meas tran vcp avg v(vcasp) from=7u to=8u
echo "t_start_us = $&t_start"
echo "iref_ua = $&iref_ua"
echo "ib_ua = $&ib_ua"
echo "iy_ua = $&iy_ua"
echo "vcasn_v = $&vcn"
echo "vcasp_v = $&vcp"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
