guaranteedcutoff reference divider: tap voltages and the target to step ratio

.include $ROOT/ip/gc_divider.spice

* reference
VVREF vref 0 1.2

XDUT vref 0 vcm t1p t1n t2p t2n gc_divider

.control
echo "divider: operating point"
op
let step = v(t1p) - v(t1n)
let target = v(t2p) - v(t2n)
let ratio = target/step
let vcm_v = v(vcm)
let t1p_v = v(t1p)
let t1n_v = v(t1n)
let t2p_v = v(t2p)
let t2n_v = v(t2n)
let step_mv = 1000*step
let target_mv = 1000*target
let iref_ua = -1e6*i(vvref)
echo "vcm_v = $&vcm_v"
echo "t1p_v = $&t1p_v"
echo "t1n_v = $&t1n_v"
echo "t2p_v = $&t2p_v"
echo "t2n_v = $&t2n_v"
echo "step_mv = $&step_mv"
echo "target_mv = $&target_mv"
echo "ratio = $&ratio"
echo "iref_ua = $&iref_ua"
.endc
.end
