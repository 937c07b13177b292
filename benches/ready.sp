gc_ready testbench with the real bias and divider

.include $ROOT/ip/gc_ready.spice
.include $ROOT/ip/gc_bias.spice
.include $ROOT/ip/gc_divider.spice
.include $ROOT/ip/gc_lsup.spice
.include $ROOT/ip/gc_lsdn.spice
.options method=gear reltol=1e-4
.csparam half = {vdd/2}
.csparam half_d = {vddd/2}

* supplies, VDDA late, then off and back on a slow ramp
* The ramp rises over 30 us to the corner's VDDA, at which the IP must be
* ready, and then falls to 1.8 V over 15 us.
VDDD vddd 0 pwl(0 0 0.1u {vddd})
VDDA vdda 0 pwl(0 0 4u 0 5u {vdd} 46u {vdd} 47u 0 50u 0 80u {vdd} 84u {vdd} 99u 1.8)
VREADY vdda vdda_ready 0

* enable at 0.5 us, off from 36 to 39 us
VEN en 0 pwl(0 0 0.5u 0 0.501u {vddd} 36u {vddd} 36.001u 0 39u 0 39.001u {vddd})

* VREF present, missing from 10 to 13 us, then a slow ramp to 2 V and back to 1.2 V
VREF vref_source 0 pwl(0 0 0.1u 1.2 10u 1.2 10.2u 0 13u 0 33u 2.0 33.5u 1.2)
RREF vref_source vref 50

* bias outputs held at their usual pin voltages, in proportion to VDDA
BIB1 ib1 0 v = v(vdda)*{(vdd - 1)/vdd}
BIB2 ib2 0 v = v(vdda)*{(vdd - 1)/vdd}
BIB3 ib3 0 v = v(vdda)*{(vdd - 1)/vdd}
BIB4 ib4 0 v = v(vdda)*{(vdd - 1)/vdd}
BIY1 iy1 0 v = v(vdda)*{2.0/vdd}
BIY2 iy2 0 v = v(vdda)*{2.0/vdd}
BIY3 iy3 0 v = v(vdda)*{2.0/vdd}
BIY4 iy4 0 v = v(vdda)*{2.0/vdd}
BICMX icmx 0 v = v(vdda)*{(vdd - 1)/vdd}
BICMY icmy 0 v = v(vdda)*{(vdd - 1)/vdd}
BICMM icmm 0 v = v(vdda)*{(vdd - 1)/vdd}
BIREF iref_pin 0 v = v(vdda)*{1.0/vdd}
VIREF iref iref_pin 0

XUP vddd vdda 0 en enh gc_lsup
XBIAS vdda 0 enh ib1 ib2 ib3 ib4 iy1 iy2 iy3 iy4 vcasn vcasp icmx icmy icmm iref gc_bias
XDIV vref 0 vcm t1p t1n t2p t2n gc_divider
XREADY vdda_ready 0 enh vcasn vcasp vcm rdy gc_ready
XDN vddd vdda 0 rdy rdyd gc_lsdn

* cascode gates of the core on the bias lines, and their wiring as in gc_analog
* The 18 NMOS and 26 PMOS cascodes of four gc_ota and gc_outpair slow VCASN and
* VCASP, which sets the wait in gc_ready, so they are loaded here as gates.
XLOADN 0 vcasn 0 0 sg13_hv_nmos w=67.5u l=1.5u m=18
XLOADP vdda vcasp vdda vdda sg13_hv_pmos w=18u l=1u m=26
CWCN vcasn 0 100f
CWCP vcasp 0 100f
CRDYD rdyd 0 20f

.control
set num_threads=1
echo "ready: VDDA late, VREF missing and swept, enable toggled, VDDA ramped"
* Steps of at most 10 ns: with 20 ns the run stopped on too small a step at tt
* as RDY fell, at 10.2 or 29.7 us depending on small changes to gc_ready.
tran 5n 100u 0 10n
let missing = 1e30

* mark every measure as missing until it is found
let novdda = missing
let novdda_d = missing
let noref = missing
let noen = missing
let noen_d = missing
let on_late = missing
let on_late_d = missing
let on_en = missing
let on_en_d = missing
let vcm_low = missing
let vcm_high = missing
let rdy_late = missing
let rdy_en = missing
let idd_on = missing
let idd_off = missing

* levels while VDDA, VREF or enable is missing
meas tran novdda max v(rdy) from=3u to=4u
meas tran novdda_d max v(rdyd) from=3u to=4u
meas tran noref max v(rdy) from=12u to=13u
meas tran noen max v(rdy) from=37.5u to=39u
meas tran noen_d max v(rdyd) from=37.5u to=39u

* levels with everything present
meas tran on_late min v(rdy) from=9u to=10u
meas tran on_late_d min v(rdyd) from=9u to=10u
meas tran on_en min v(rdy) from=44u to=45u
meas tran on_en_d min v(rdyd) from=44u to=45u

* VCM window from the VREF ramp
meas tran vcm_low find v(vcm) when v(rdy)=$&half rise=1 td=13.5u
meas tran vcm_high find v(vcm) when v(rdy)=$&half fall=1 td=13.5u

* ready edges after VDDA arrives and after enable
meas tran rdy_late when v(rdy)=$&half rise=1 td=4u
meas tran rdy_en when v(rdy)=$&half rise=1 td=39u

* settling of the reference current and of VCASN within 5%, the last time
* each leaves the band, after VDDA arrives and after enable
let iref_current = i(viref)
let final_late = missing
let final_en = missing
let final_late_n = missing
let final_en_n = missing
meas tran final_late avg iref_current from=9u to=10u
meas tran final_en avg iref_current from=44u to=45u
meas tran final_late_n avg v(vcasn) from=9u to=10u
meas tran final_en_n avg v(vcasn) from=44u to=45u
let late = (time gt 4e-6) * (time lt 10e-6)
let after_enable = (time gt 39e-6)*(time lt 45e-6)
let error_late = late*abs(iref_current/final_late - 1)
let error_en = after_enable*abs(iref_current/final_en - 1)
let error_late_n = late*abs(v(vcasn)/final_late_n - 1)
let error_en_n = after_enable*abs(v(vcasn)/final_en_n - 1)
let settled_late = missing
let settled_en = missing
let settled_late_n = missing
let settled_en_n = missing
meas tran settled_late when error_late=0.05 cross=last
meas tran settled_en when error_en=0.05 cross=last
meas tran settled_late_n when error_late_n=0.05 cross=last
meas tran settled_en_n when error_en_n=0.05 cross=last

* supply current of gc_ready, ready and with enable low
meas tran idd_on avg i(vready) from=44u to=45u
meas tran idd_off avg i(vready) from=38u to=39u

* print only what was found
if novdda < missing
  let rdy_novdda_v = abs(novdda)
  echo "rdy_novdda_v = $&rdy_novdda_v"
end
if novdda_d < missing
  let rdyd_novdda_v = abs(novdda_d)
  echo "rdyd_novdda_v = $&rdyd_novdda_v"
end
if noref < missing
  let rdy_novref_v = abs(noref)
  echo "rdy_novref_v = $&rdy_novref_v"
end
if noen < missing
  let rdy_noen_v = abs(noen)
  echo "rdy_noen_v = $&rdy_noen_v"
end
if noen_d < missing
  let rdyd_noen_v = abs(noen_d)
  echo "rdyd_noen_v = $&rdyd_noen_v"
end
if on_late < missing and on_en < missing
  let rdy_on_v = min(on_late, on_en)
  echo "rdy_on_v = $&rdy_on_v"
end
if on_late_d < missing and on_en_d < missing
  let rdyd_on_v = min(on_late_d, on_en_d)
  echo "rdyd_on_v = $&rdyd_on_v"
end
if vcm_low < missing
  echo "vcm_low_v = $&vcm_low"
end
if vcm_high < missing
  echo "vcm_high_v = $&vcm_high"
end
if rdy_late < missing and settled_late < missing
  let ready_late_us = (rdy_late - settled_late)*1e6
  echo "ready_late_us = $&ready_late_us"
end
if rdy_en < missing and settled_en < missing
  let ready_delay_us = (rdy_en - settled_en)*1e6
  echo "ready_delay_us = $&ready_delay_us"
end
if settled_late < missing and settled_late_n < missing
  let vcasn_late_us = (settled_late_n - settled_late)*1e6
  echo "vcasn_late_us = $&vcasn_late_us"
end
if settled_en < missing and settled_en_n < missing
  let vcasn_en_us = (settled_en_n - settled_en)*1e6
  echo "vcasn_en_us = $&vcasn_en_us"
end
if idd_on < missing
  let ready_idd_ua = abs(idd_on)*1e6
  echo "ready_idd_ua = $&ready_idd_ua"
end
if idd_off < missing
  let ready_off_na = abs(idd_off)*1e9
  echo "ready_off_na = $&ready_off_na"
end

* VDDA at the ready edges on the slow ramp
let ramp_rise = missing
let ramp_fall = missing
meas tran ramp_rise find v(vdda) when v(rdyd)=$&half_d rise=1 td=50u
meas tran ramp_fall find v(vdda) when v(rdyd)=$&half_d fall=1 td=84u
if ramp_rise < missing
  echo "vdda_ready_v = $&ramp_rise"
end
if ramp_fall < missing
  echo "vdda_drop_v = $&ramp_fall"
end
.endc
.end
