guaranteedcutoff output load: the ADC's sampler against its equivalent

.include $ROOT/ip/gc_analog.spice
.include $ROOT/ip/gc_biquad.spice
.include $ROOT/ip/gc_master.spice

.param codef=25 sampler=1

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

* four tones on a 200 kHz grid, 5 mV peak differential each, small enough that gm does not compress
VCMI cmi 0 0.9
VA1P a1p cmi sin(0 0.0025 200k) ac 0.5
VA2P a2p a1p sin(0 0.0025 1.8Meg)
VA3P a3p a2p sin(0 0.0025 2.0Meg)
VA4P a4p a3p sin(0 0.0025 2.2Meg)
VA1N a1n cmi sin(0 -0.0025 200k) ac 0.5 180
VA2N a2n a1n sin(0 -0.0025 1.8Meg)
VA3N a3n a2n sin(0 -0.0025 2.0Meg)
VA4N a4n a3n sin(0 -0.0025 2.2Meg)
RINP a4p inp 1k
RINN a4n inn 1k

XDUT vdda vddd 0 vref en inp inn outp outn vcm
+ code5 code4 code3 code2 code1 code0 preset chop strobe swap calon cmp rdy gc_analog

* the ADC's sampler: kit switch and cap_cmim, tracking half of each 16 MHz period, never reset
VCLKA clka_s 0 pulse(0 {vdd*sampler} 0 1n 1n 30.25n 62.5n)
RCLKA clka_s clka 100
XSP outp clka samplep 0 sg13_hv_nmos w=2u l=0.45u
XSN outn clka samplen 0 sg13_hv_nmos w=2u l=0.45u
XCSP samplep 0 cap_cmim w=17.7u l=17.7u
XCSN samplen 0 cap_cmim w=17.7u l=17.7u

* its equivalent for AC, 0.5 pF and 1.6 MOhm to VCM a side
CEQP outp 0 {0.5p*(1 - sampler) + 1a}
CEQN outn 0 {0.5p*(1 - sampler) + 1a}
REQP outp vcm {1.64e6 + sampler*1e12}
REQN outn vcm {1.64e6 + sampler*1e12}

* start Newton with the master's preset load at the common mode
* The load floats after the search, and without a start value this operating point stopped.
.nodeset v(xdut.xms.xsw.ldp)=0.9 v(xdut.xms.xsw.ldn)=0.9

.control
set wr_singlescale
save v(outp) v(outn)
* as in the lpf bench: where Newton and its stepping fail, a transient operating point in
* 10 ns steps; ngspice's default 100 ns step stopped at tt with the extracted core
optran 1 1 1 10n 20u 0
echo "adcload: transient with the sampler"
tran 1n 7.5u 0 2n
let vout = v(outp) - v(outn)
linearize vout
wrdata tran.txt vout
destroy all
echo "adcload: AC with the equivalent load"
alterparam sampler=0
reset
ac lin 12 0.2Meg 2.4Meg
let hmag = abs(v(outp) - v(outn))
wrdata ac.txt hmag
.endc
.end
