* gc_ota core testbench
.options method=gear

* supply and enable
Vdd vdda 0 {vdd}
Vcore vdda vdda_core 0
Ven en 0 {vdd}

* drive inputs at 0.9 V, 150 mV peak differential
Vinp inp 0 dc 0.9 ac 0.5 sin(0.9 0.075 100k)
Vinn inn 0 dc 0.9 ac -0.5 sin(0.9 -0.075 100k)

* hold outputs with sources
Voutp outp 0 dc 0.9 ac 0
Voutn outn 0 dc 0.9 ac 0

* sense differential output current for noise, 1 V per A
Hhalf_p noise_mid 0 Voutp 0.5
Hhalf_n noise_out noise_mid Voutn -0.5

* stand in for the DAC at code 28
* I_X follows IREF as it does in the filter (8 uA at 4.8 uA of IREF).
Vdac_ref iref 0 1.0
Fdac ix 0 Vdac_ref {8/4.8}

* read the simulation temperature
Btemp temp_kelvin 0 v=temper+273.15

Xbias vdda 0 en ib ib2 ib3 ib4 iy iy2 iy3 iy4 vcasn vcasp icmx icmy icmm iref gc_bias
Xcore vdda_core 0 en inp inn outp outn ix ib iy vcasn vcasp gp1 gp2 gn1 gn2 gc_ota

* load the mirror gates with gm_C's second output set, as in the filter
Voutp2 outp2 0 0.9
Voutn2 outn2 0 0.9
Xsecond vdda_core 0 gp1 gp2 gn1 gn2 vcasn vcasp outp2 outn2 gc_outpair

.control
set num_threads=1
echo "bench: operating point"
op
let idd = i(Vcore)*1e6
let ix_ua = i(Vdac_ref)*1e6*8/4.8
let vix = v(ix)
let vix_top = v(vdda) - v(ix)
let viy = v(iy)
let vcn = v(vcasn)
let vcp = v(vcasp)
set ix_val = $&ix_ua
set kelvin_val = $&v(temp_kelvin)
echo "idd_ua = $&idd"
echo "ix_ua = $&ix_ua"
echo "ix_pin_v = $&vix"
echo "ix_below_vdda_v = $&vix_top"
echo "iy_pin_v = $&viy"
echo "vcasn_v = $&vcn"
echo "vcasp_v = $&vcp"

echo "bench: gm at code 28 and at 4.8 and 12 uA"
ac dec 10 1k 10meg
let gm = (i(Voutp) - i(Voutn))/2
let gmag = mag(gm)
let gph = vp(gm)
meas ac gm_typ find gmag at=1k
meas ac ph_typ find gph at=2e6
set gm_typ_val = $&gm_typ
let gm_us = gm_typ*1e6
let kt = gm_us/$ix_val
let phase = -ph_typ*180/pi
echo "gm_us = $&gm_us"
echo "kt_us_per_ua = $&kt"
echo "gm_phase_deg = $&phase"
alter @Fdac[gain] = 1
ac dec 10 1k 10meg
let gm = (i(Voutp) - i(Voutn))/2
let gmag = mag(gm)
meas ac gm_low find gmag at=1k
let gm_min = gm_low*1e6
echo "gm_min_us = $&gm_min"
alter @Fdac[gain] = 2.5
ac dec 10 1k 10meg
let gm = (i(Voutp) - i(Voutn))/2
let gmag = mag(gm)
meas ac gm_high find gmag at=1k
let gm_max = gm_high*1e6
echo "gm_max_us = $&gm_max"
alter @Fdac[gain] = 1.6666666667

echo "bench: output resistance with one output at 0.70 V"
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 0
alter @Voutp[dc] = 0.7
alter @Voutn[dc] = 1.1
alter @Voutp[acmag] = 1
ac dec 10 1k 10meg
let gout = mag(i(Voutp))
meas ac gout_p find gout at=1k
set gout_p_val = $&gout_p
alter @Voutp[acmag] = 0
alter @Voutp[dc] = 1.1
alter @Voutn[dc] = 0.7
alter @Voutn[acmag] = 1
ac dec 10 1k 10meg
let gout = mag(i(Voutn))
meas ac gout_n find gout at=1k
let gm_rout = $gm_typ_val/max($gout_p_val, gout_n)
echo "gm_rout = $&gm_rout"
alter @Voutn[acmag] = 0
alter @Voutp[dc] = 0.9
alter @Voutn[dc] = 0.9

echo "bench: HD3 of the output current at 150 mV peak, 100 kHz"
tran 10n 50u 10u
let idiff = (i(Voutp) - i(Voutn))/2
linearize idiff
let phase1 = 2*pi*1e5*time
let a1 = mean(idiff*cos(phase1))
let b1 = mean(idiff*sin(phase1))
let a3 = mean(idiff*cos(3*phase1))
let b3 = mean(idiff*sin(3*phase1))
let hd3 = 100*sqrt((a3^2 + b3^2)/(a1^2 + b1^2))
echo "hd3_pct = $&hd3"

echo "bench: output noise at 1 MHz over 4kT gm"
alter @Vinp[acmag] = 0.5
alter @Vinn[acmag] = -0.5
noise v(noise_out) Vinp dec 10 1k 10meg
setplot previous
let s1m = onoise_spectrum[30]^2
let ratio = s1m/(4*1.380649e-23*$kelvin_val*$gm_typ_val)
echo "noise_gm_ratio = $&ratio"
.endc
.end
