guaranteedcutoff master preset: plate target against core M's offset current

.include $ROOT/ip/gc_analog.spice
.include $ROOT/ip/gc_biquad.spice
.include $ROOT/ip/gc_master.spice

.param ioffset=0

* supplies and reference
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}
VVREF vref_s 0 1.2
RVREF vref_s vref 10

* enabled and held in the preset of a trial at code 25
VEN en 0 {vddd}
VF5 code5 0 0
VF4 code4 0 {vddd}
VF3 code3 0 {vddd}
VF2 code2 0 0
VF1 code1 0 0
VF0 code0 0 {vddd}
VSW swap 0 0
VPR preset 0 {vddd}
VCH chop 0 0
VST strobe 0 0
VCA calon 0 {vddd}

* input at VCM through the source resistance
VCMI cmi 0 0.9
RINP cmi inp 1k
RINN cmi inn 1k
CLP outp 0 0.5p
CLN outn 0 0.5p

XDUT vdda vddd 0 vref en inp inn outp outn vcm
+ code5 code4 code3 code2 code1 code0 preset chop strobe swap calon cmp rdy gc_analog

* offset current of core M, from MON into MOP
IOFF xdut.xms.mon xdut.xms.mop dc {ioffset}

.control
save v(xdut.xms.cmp) v(xdut.xms.cmn)
echo "preset: without an offset current"
tran 10n 3u
let plate = v(xdut.xms.cmp) - v(xdut.xms.cmn)
meas tran plate_clean find plate at=3u
set clean_value = $&plate_clean
echo "preset: with 1 uA from MON into MOP"
alterparam ioffset=1u
reset
tran 10n 3u
let plate = v(xdut.xms.cmp) - v(xdut.xms.cmn)
meas tran plate_offset find plate at=3u
let shift = abs(plate_offset - $clean_value)*1e3
let target = abs($clean_value)
echo "plate_target_v = $&target"
echo "plate_shift_mv = $&shift"
.endc
.end
