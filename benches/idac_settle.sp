guaranteedcutoff current DAC: settling after the code steps of a search

.include $ROOT/ip/gc_idac.spice

* supplies and reference current
VVDDA vdda 0 {vdd}
VEN en 0 {vdd}
IIREF vdda iref 4.8u

* code 31, then 32 at 100 ns with every bit flipping, then 0 at 1.1 us
* The bits switch with 2 ns edges, as the level shifters drive them.
VB5 b5 0 pwl(0 0 100n 0 102n {vdd} 1.1u {vdd} 1.102u 0)
VB4 b4 0 pwl(0 {vdd} 100n {vdd} 102n 0)
VB3 b3 0 pwl(0 {vdd} 100n {vdd} 102n 0)
VB2 b2 0 pwl(0 {vdd} 100n {vdd} 102n 0)
VB1 b1 0 pwl(0 {vdd} 100n {vdd} 102n 0)
VB0 b0 0 pwl(0 {vdd} 100n {vdd} 102n 0)

* transconductor I_X diodes, pins near VDDA - 1.2 V
VM1 pin1 ix1 0
VM2 pin2 ix2 0
VM3 pin3 ix3 0
VM4 pin4 ix4 0
XMD1 pin1 pin1 vdda vdda sg13_hv_pmos w=12u l=4u
XMD2 pin2 pin2 vdda vdda sg13_hv_pmos w=12u l=4u
XMD3 pin3 pin3 vdda vdda sg13_hv_pmos w=12u l=4u
XMD4 pin4 pin4 vdda vdda sg13_hv_pmos w=12u l=4u

XDUT vdda 0 en iref b5 b4 b3 b2 b1 b0 ix1 ix2 ix3 ix4 gc_idac

.control
echo "idac_settle: code 31, 32, then 0"
tran 1n 2.1u
let ix = i(vm1)
meas tran ix31 find i(vm1) at=99n
meas tran ix32 find i(vm1) at=1.099u
meas tran ix0 find i(vm1) at=2.099u

* half an LSB of the step from 31 to 32
let tolerance = 0.5*abs(ix32 - ix31)
let last_up = 100n
let last_down = 1.1u
let k = 0
while k < length(time)
  if time[k] > 100n and time[k] < 1.1u and abs(ix[k] - ix32) > tolerance
    let last_up = time[k]
  end
  if time[k] > 1.1u and abs(ix[k] - ix0) > tolerance
    let last_down = time[k]
  end
  let k = k + 1
end
let settle_ns = 1e9*max(last_up - 100n, last_down - 1.1u)
let step_na = 1e9*(ix32 - ix31)
echo "step_na = $&step_na"
echo "settle_ns = $&settle_ns"
.endc
.end
