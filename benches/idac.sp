guaranteedcutoff current DAC: output current against code, all four outputs

.include $ROOT/ip/gc_idac.spice

* supplies and reference current
VVDDA vdda 0 {vdd}
VEN en 0 {vdd}
IIREF vdda iref 4.8u

* code as a swept voltage, bits at VDDA level
VCODE code 0 0
BB5 b5 0 v = {vdd}*floor(v(code)/32 + 0.01)
BB4 b4 0 v = {vdd}*(floor(v(code)/16 + 0.01) - 2*floor(v(code)/32 + 0.01))
BB3 b3 0 v = {vdd}*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
BB2 b2 0 v = {vdd}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
BB1 b1 0 v = {vdd}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
BB0 b0 0 v = {vdd}*(floor(v(code) + 0.01) - 2*floor(v(code)/2 + 0.01))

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
echo "idac: sweeping code 0 to 63"
dc vcode 0 63 1
let ix = i(vm1)
let ix2 = i(vm2)
let ix3 = i(vm3)
let ix4 = i(vm4)
let lsb = (ix[63] - ix[0])/63
let step = (ix[1,63] - ix[0,62])/lsb - 1
let dnl = vecmax(abs(step))
let ideal = ix[0] + lsb*v(code)
let inl = vecmax(abs(ix - ideal))/lsb
let pin_min = vecmin(v(pin1))
let own = -i(vvdda) - ix - ix2 - ix3 - ix4 - 4.8u
let own0 = 1e6*own[0]
let own28 = 1e6*own[28]

echo "idac: mismatch of the four outputs at codes 0, 28 and 63"
let spread = vector(3)
let points = vector(3)
let points[0] = 0
let points[1] = 28
let points[2] = 63
let n = 0
while n < 3
  let k = points[n]
  let mean = (ix[k] + ix2[k] + ix3[k] + ix4[k])/4
  let var = ((ix[k]-mean)^2 + (ix2[k]-mean)^2 + (ix3[k]-mean)^2 + (ix4[k]-mean)^2)/3
  let spread[n] = 100*sqrt(var)/mean
  let n = n + 1
end

let ix_min_ua = 1e6*ix[0]
let ix_mid_ua = 1e6*ix[28]
let ix_max_ua = 1e6*ix[63]
let lsb_na = 1e9*lsb
let ratio = ix[63]/ix[0]
let pin_min_v = pin_min
echo "ix_min_ua = $&ix_min_ua"
echo "ix_mid_ua = $&ix_mid_ua"
echo "ix_max_ua = $&ix_max_ua"
echo "ix_ratio = $&ratio"
echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnl"
echo "inl_max_lsb = $&inl"
let sigma0 = spread[0]
echo "ix_sigma_pct_code0 = $&sigma0"
let sigma28 = spread[1]
echo "ix_sigma_pct_code28 = $&sigma28"
let sigma63 = spread[2]
echo "ix_sigma_pct_code63 = $&sigma63"
echo "pin_min_v = $&pin_min_v"
echo "idd_own_ua_code0 = $&own0"
echo "idd_own_ua_code28 = $&own28"

echo "idac: disabled current"
alter ven dc = 0
op
let ioff = i(vm1) + i(vm2) + i(vm3) + i(vm4)
let ioff_na = 1e9*ioff

echo "ix_off_na = $&ioff_na"
.endc
.end
