guaranteedcutoff master preset: common mode of core M's outputs after a kick

.include $ROOT/ip/gc_analog.spice
.include $ROOT/ip/gc_biquad.spice
.include $ROOT/ip/gc_master.spice

* supplies and reference, VDDA rising over 20 ns from rest
* The operating point of the preset state stopped in ngspice at ss_hot and ff_cold, so the run
* starts with VDDA off, where it is trivial.
VVDDA vdda_dc 0 dc {vdd}
VRAMPA vdda vdda_dc dc 0 pwl(0 {-vdd} 20n 0)
VVDDD vddd 0 {vddd}
VVREF vref_s 0 1.2
RVREF vref_s vref 10

* enabled and held in the preset of the first trial, code 32
VEN en_s 0 {vddd}
VF5 code5 0 {vddd}
VF4 code4 0 0
VF3 code3 0 0
VF2 code2 0 0
VF1 code1 0 0
VF0 code0 0 0
VSW swap_s 0 0
VPR preset_s 0 {vddd}
VCH chop 0 0
VST strobe 0 0
VCA calon_s 0 {vddd}
REN en_s en 1k
RSW swap_s swap 1k
RPR preset_s preset 1k
RCA calon_s calon 1k

* input at VCM through the source resistance, outputs on the ADC's equivalent load
VCMI cmi 0 0.9
RINP cmi inp 100
RINN cmi inn 100
CLP outp 0 0.5p
CLN outn 0 0.5p
RLP outp vcm 1.64meg
RLN outn vcm 1.64meg

XDUT vdda vddd 0 vref en inp inn outp outn vcm
+ code5 code4 code3 code2 code1 code0 preset chop strobe swap calon cmp rdy gc_analog

* common-mode kick of 100 fC a side into core M's outputs, as a switch's charge would give
IKP 0 xdut.xms.mop pulse(0 2u 3u 2n 2n 46n 10u)
IKN 0 xdut.xms.mon pulse(0 2u 3u 2n 2n 46n 10u)

.control
save v(xdut.xms.mop) v(xdut.xms.mon) v(vcm)
echo "cmfb_preset: kick at 3 us, ripple read 4 to 5 us"
tran 1n 5u
let cm = (v(xdut.xms.mop) + v(xdut.xms.mon))/2
meas tran cm_before avg cm from=2.8u to=3u
meas tran cm_peak max cm from=3u to=3.2u
meas tran cm_high max cm from=4u to=5u
meas tran cm_low min cm from=4u to=5u
meas tran vcm_high max v(vcm) from=4u to=5u
meas tran vcm_low min v(vcm) from=4u to=5u
let kick = (cm_peak - cm_before)*1e3
let ripple = (cm_high - cm_low)*1e3
let vcm_ripple = (vcm_high - vcm_low)*1e3
echo "cm_kick_mv = $&kick"
echo "cm_ripple_mv = $&ripple"
echo "vcm_ripple_mv = $&vcm_ripple"
.endc
.end
