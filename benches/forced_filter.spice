* guaranteedcutoff filter held at a forced code

.param codef=0

* supplies and reference
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}
VVREF vref_s 0 1.2
RVREF vref_s vref 10

* enabled, search finished, core M in the gm_B place
VEN en 0 {vddd}
VF5 code5 0 {vddd*floor(codef/32)}
VF4 code4 0 {vddd*(floor(codef/16) - 2*floor(codef/32))}
VF3 code3 0 {vddd*(floor(codef/8) - 2*floor(codef/16))}
VF2 code2 0 {vddd*(floor(codef/4) - 2*floor(codef/8))}
VF1 code1 0 {vddd*(floor(codef/2) - 2*floor(codef/4))}
VF0 code0 0 {vddd*(codef - 2*floor(codef/2))}
VSW swap 0 {vddd}
VPR preset 0 0
VCH chop 0 0
VST strobe 0 0
VCA calon 0 0

* input at VCM through the source resistance
VCMI cmi 0 0.9
VDP dcp cmi dc 0 ac 0.5
VDN dcn cmi dc 0 ac 0.5 180
RINP dcp inp 1k
RINN dcn inn 1k

* the ADC's sampler as its equivalent, 0.5 pF and 1.6 MOhm to VCM a side
CLP outp 0 0.5p
CLN outn 0 0.5p
RADCP outp vcm 1.64Meg
RADCN outn vcm 1.64Meg

XDUT vdda vddd 0 vref en inp inn outp outn vcm
+ code5 code4 code3 code2 code1 code0 preset chop strobe swap calon cmp rdy gc_analog
