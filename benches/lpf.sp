guaranteedcutoff whole circuit: enable, calibration, tone, then AC and noise at the found code

.include $ROOT/ip/gc_analog.spice
.include $ROOT/ip/gc_biquad.spice
.include $ROOT/ip/gc_master.spice

.param force=0 codef=0 vdda_late=0 vref_late=0 vdda_ramp=0 vref_tau=0
* delay of the calibration by a slow supply, with room for the output to settle
.param shift={vdda_ramp + 2*vref_tau}
.csparam shift={shift}
.csparam tstop={34u + shift}
.csparam tone_start={22u + shift}
.csparam clock_pulses={352 + floor(shift/62.5n + 0.5)}
.csparam clock_high={vddd}
.param rlogic={1 + force*1e9} rforce={1 + (1 - force)*1e9}

* supplies and reference, either of them late by a given time after EN
* Each is a steady source with its power-up waveform in series. VDDA rises over
* 20 ns, because a step from rest stalled ngspice's first step. While the found
* state is forced the waveforms are zero, so the operating points (and the
* transient operating point, which takes the waveforms at t = 0) see the steady
* supplies that alter sets. A late VREF rises over 1 us, as behind its decoupling;
* over 0.2 us the run stopped on too small a step as RDY began to rise.
* The late cases are gated by multiplying with (late > 0): ngspice reads
* {c ? -x : 0} as +x, which held the late supply at twice its value instead of 0 V.
* With vdda_ramp set, VDDA rises linearly from 0 V at t = 0 over that time: the
* same four points then lie on one line. With vref_tau set, VREF rises as
* 1.2 V (1 - exp(-t/vref_tau)) through the points that follow; while it is 0,
* those points lie past the end of every run and hold 0 V, so the normal run
* keeps its waveforms and time steps. Each of their times adds exactly 0 or 1 s:
* written as t + 1 - 1, they fell 1e-16 s off the clock's edges, and ngspice
* repeated its time points there.
VVDDA vdda_dc 0 dc {vdd}
VRAMPA vdda vdda_dc dc 0 pwl(0 {-vdd*(1 - force)}
+ 20n {-vdd*(1 - force)*((vdda_late > 0) + (vdda_ramp > 0)*(1 - 20n/max(vdda_ramp, 1u)))}
+ {0.5u + vdda_late} {-vdd*(1 - force)*((vdda_late > 0) + (vdda_ramp > 0)*(1 - 0.5u/max(vdda_ramp, 1u)))}
+ {0.7u + vdda_late + (vdda_ramp - 0.7u)*(vdda_ramp > 0)} 0)
VVDDD vddd 0 {vddd}
VVREF vref_dc 0 dc 1.2
VRAMPR vref_s vref_dc dc 0 pwl(0 {-1.2*(1 - force)*((vref_late > 0) + (vref_tau > 0))}
+ {0.5u + vref_late} {-1.2*(1 - force)*((vref_late > 0) + (vref_tau > 0)*exp(-0.5u/max(vref_tau, 1u)))}
+ {1.5u + vref_late} {-1.2*(1 - force)*(vref_tau > 0)*exp(-1.5u/max(vref_tau, 1u))}
+ {2.5u + (1 - (vref_tau > 0))} {-1.2*(1 - force)*(vref_tau > 0)*exp(-2.5u/max(vref_tau, 1u))}
+ {4u + (1 - (vref_tau > 0))} {-1.2*(1 - force)*(vref_tau > 0)*exp(-4u/max(vref_tau, 1u))}
+ {6u + (1 - (vref_tau > 0))} {-1.2*(1 - force)*(vref_tau > 0)*exp(-6u/max(vref_tau, 1u))}
+ {8u + (1 - (vref_tau > 0))} {-1.2*(1 - force)*(vref_tau > 0)*exp(-8u/max(vref_tau, 1u))}
+ {10u + (1 - (vref_tau > 0))} {-1.2*(1 - force)*(vref_tau > 0)*exp(-10u/max(vref_tau, 1u))}
+ {13u + (1 - (vref_tau > 0))} {-1.2*(1 - force)*(vref_tau > 0)*exp(-13u/max(vref_tau, 1u))}
+ {16u + (1 - (vref_tau > 0))} {-1.2*(1 - force)*(vref_tau > 0)*exp(-16u/max(vref_tau, 1u))}
+ {20u + (1 - (vref_tau > 0))} {-1.2*(1 - force)*(vref_tau > 0)*exp(-20u/max(vref_tau, 1u))}
+ {25u + (1 - (vref_tau > 0))} {-1.2*(1 - force)*(vref_tau > 0)*exp(-25u/max(vref_tau, 1u))}
+ {30u + (1 - (vref_tau > 0))} {-1.2*(1 - force)*(vref_tau > 0)*exp(-30u/max(vref_tau, 1u))}
+ {40u + (1 - (vref_tau > 0))} {-1.2*(1 - force)*(vref_tau > 0)*exp(-40u/max(vref_tau, 1u))}
+ {50u + (1 - (vref_tau > 0))} {-1.2*(1 - force)*(vref_tau > 0)*exp(-50u/max(vref_tau, 1u))}
+ {70u + (1 - (vref_tau > 0))} 0)
RVREF vref_s vref 10

* clock and enable, real edges through a source resistance
* The logic gates its clock once DONE rises, so the clock stops after 352 periods (22 us) to
* keep ngspice's steps off its edges; a calibration still running then fails its run.
VCLK clk_s 0 pulse(0 {vddd} 0 1n 1n 30.25n 62.5n 352)
RCLK clk_s clk 100
CCLK clk 0 10f
VEN en_s 0 pulse({force*vddd} {vddd} 0.5u 2n 2n 1 2)
REN en_s en 100
CEN en 0 10f

* input: a 50 mV peak 2 MHz tone until 22 us, whose size at the output follows the cutoff,
* then a 150 mV peak tone at 100 kHz; AC and noise are taken about a zero differential input
* The 2 MHz tone ends after exactly 44 periods, at a zero crossing, and later by
* shift with a slow supply.
VCMI cmi 0 0.9
VDCP dcp cmi dc 0 ac 0.5
VDCN dcn cmi dc 0 ac 0.5 180
BTESTP testp dcp v = {0.025*(1 - force)}*sin(2*pi*2e6*time)*u(22e-6 + {shift} - time)
BTESTN testn dcn v = {-0.025*(1 - force)}*sin(2*pi*2e6*time)*u(22e-6 + {shift} - time)
VTP tonep testp sin(0 0.075 100k 22u)
VTN tonen testn sin(0 -0.075 100k 22u)
RINP tonep inp 1k
RINN tonen inn 1k

* the ADC's sampler as its equivalent, 0.5 pF and 1.6 MOhm to VCM a side
CLP outp 0 0.5p
CLN outn 0 0.5p
RADCP outp vcm 1.64Meg
RADCN outn vcm 1.64Meg

XDUT vdda vddd 0 vref en inp inn outp outn vcm
+ code5 code4 code3 code2 code1 code0 preset chop strobe swap calon cmp rdy gc_analog

* calibration logic through d_cosim
AIN [rdy en cmp clk] [drdy den dcmp dclk] inbridge
* While the found state is forced, the thresholds lie above VDDD, so the logic reads every
* input low and cannot switch between Newton's iterations of the operating point.
.model inbridge adc_bridge in_low={0.3*vddd + 10*force} in_high={0.7*vddd + 10*force}
+ rise_delay=50p fall_delay=50p
ACAL [drdy den dcmp dclk] [dc5 dc4 dc3 dc2 dc1 dc0 dpre dchop dstb dswap dcal ddone] calcore
.model calcore d_cosim simulation="$ROOT/build/cosim/gc_cal_cosim.so"
AOUT [dc5 dc4 dc3 dc2 dc1 dc0 dpre dchop dstb dswap dcal ddone]
+ [lc5 lc4 lc3 lc2 lc1 lc0 lpre lchop lstb lswap lcal done] outbridge
.model outbridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.3n t_fall=0.3n

* logic outputs into the analog, or the found state forced for AC and noise
RL5 lc5 code5 {rlogic}
RL4 lc4 code4 {rlogic}
RL3 lc3 code3 {rlogic}
RL2 lc2 code2 {rlogic}
RL1 lc1 code1 {rlogic}
RL0 lc0 code0 {rlogic}
RLP lpre preset {rlogic}
RLH lchop chop {rlogic}
RLS lstb strobe {rlogic}
RLW lswap swap {rlogic}
RLC lcal calon {rlogic}
VF5 f5 0 {vddd*floor(codef/32)}
VF4 f4 0 {vddd*(floor(codef/16) - 2*floor(codef/32))}
VF3 f3 0 {vddd*(floor(codef/8) - 2*floor(codef/16))}
VF2 f2 0 {vddd*(floor(codef/4) - 2*floor(codef/8))}
VF1 f1 0 {vddd*(floor(codef/2) - 2*floor(codef/4))}
VF0 f0 0 {vddd*(codef - 2*floor(codef/2))}
VFW fw 0 {vddd}
RF5 f5 code5 {rforce}
RF4 f4 code4 {rforce}
RF3 f3 code3 {rforce}
RF2 f2 code2 {rforce}
RF1 f1 code1 {rforce}
RF0 f0 code0 {rforce}
RFW fw swap {rforce}
RFP 0 preset {rforce}
RFH 0 chop {rforce}
RFS 0 strobe {rforce}
RFC 0 calon {rforce}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(done) v(preset) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(swap)
+ i(vvdda) v(xdut.xms.cmp) v(xdut.xms.cmn) v(xdut.t2p) v(xdut.t2n) v(vdda) v(vref)
* start from rest with uic: the operating point with every block disabled has no reliable
* solution at ss, -40 C, and the circuit powers up from zero anyway
* A slow supply delays the calibration by shift, so that run is longer, and its
* 100 kHz tone and the end of its clock move with it.
if shift > 0
  alter @vtp[sin] = [ 0 0.075 100k $&tone_start ]
  alter @vtn[sin] = [ 0 -0.075 100k $&tone_start ]
  alter @vclk[pulse] = [ 0 $&clock_high 0 1n 1n 30.25n 62.5n $&clock_pulses ]
  tran 5n $&tstop 0 10n uic
else
  tran 5n 34u 0 10n uic
end
let last = length(time) - 1
let code = 32*(v(code5)[last] gt 0.5) + 16*(v(code4)[last] gt 0.5) + 8*(v(code3)[last] gt 0.5)
let code = code + 4*(v(code2)[last] gt 0.5) + 2*(v(code1)[last] gt 0.5) + (v(code0)[last] gt 0.5)
let swapped = v(swap)[last] gt 0.5
echo "code = $&code"
echo "swap_state = $&swapped"
* supplies 1.5 us after EN: near 0 V in the runs with VDDA or VREF late
meas tran vdda_at_2us find v(vdda) at=2u
meas tran vref_at_2us find v(vref) at=2u
echo "vdda_2us_v = $&vdda_at_2us"
echo "vref_2us_v = $&vref_at_2us"
let vout = v(outp) - v(outn)
let ivdda = -i(vvdda)
let residual = v(xdut.xms.cmp) - v(xdut.xms.cmn) + v(xdut.t2p) - v(xdut.t2n)
wrdata tran.txt vout v(done) ivdda v(preset) residual v(vdda) v(vref)
alterparam force=1
alterparam codef=$&code
reset
* Where Newton and its stepping fail, the transient operating point takes over,
* with 10 ns steps over 20 us; its default 100 ns step stopped on too small a step.
optran 1 1 1 10n 20u 0
save all
ac dec 40 1k 100Meg
let hmag = abs(v(outp) - v(outn))
wrdata ac.txt hmag
noise v(outp,outn) vdcp dec 20 1k 10Meg
setplot noise1
wrdata noise.txt onoise_spectrum

* the found code held at the far ends of temperature and supply
option temp=-40
alter vvdda dc=3.0
ac dec 40 100k 100Meg
let hmag = abs(v(outp) - v(outn))
wrdata drift_cold_low.txt hmag
alter vvdda dc=3.6
ac dec 40 100k 100Meg
let hmag = abs(v(outp) - v(outn))
wrdata drift_cold_high.txt hmag
option temp=125
alter vvdda dc=3.0
ac dec 40 100k 100Meg
let hmag = abs(v(outp) - v(outn))
wrdata drift_hot_low.txt hmag
alter vvdda dc=3.6
ac dec 40 100k 100Meg
let hmag = abs(v(outp) - v(outn))
wrdata drift_hot_high.txt hmag
.endc
.end
