gc_comp offset on the C_M plates

.include $ROOT/ip/gc_comp.spice

.param vcm=0.9

* supply, enable and one strobe
VVDDA vdda 0 {vdd}
VEN en 0 {vdd}
VCLK clk 0 pwl(0 0 60n 0 60.5n {vdd})

* C_M plates with their wiring
XCMP cmp 0 cap_cmim w=90.2u l=90.2u
XCMN cmn 0 cap_cmim w=90.2u l=90.2u
CWCP cmp 0 30f
CWCN cmn 0 30f

* preset through 1 kOhm, released 20 ns before the strobe
* Behavioural conductances open without charge injection, so the trip point is the
* comparator's alone.
VSETP setp 0 {vcm}
VSETN setn 0 {vcm}
VREL rel 0 pwl(0 1 39n 1 40n 0)
BPRP cmp 0 I = v(rel)*(v(cmp) - v(setp))/1k
BPRN cmn 0 I = v(rel)*(v(cmn) - v(setn))/1k

XDUT vdda 0 en clk cmp cmn out gc_comp

CLOAD out 0 50f

.options method=gear reltol=1e-4

.control
save v(out) v(cmp) v(cmn) v(vdda)
let vcm = 0.9
let low = -20m
let high = 20m
let ok = 1

* bracket first, then bisect to 5 uV
echo "comp_offset: bisecting the plate difference"
let bounds = vector(2)
let bounds[0] = low
let bounds[1] = high
let step = 0
while step < 14
  if step lt 2
    let vdiff = bounds[step]
  else
    let vdiff = (low + high)/2
  end
  let vp = vcm + vdiff/2
  let vn = vcm - vdiff/2
  alter vsetp dc = $&vp
  alter vsetn dc = $&vn
  tran 20p 110n 0 100p
  meas tran out_end find v(out) at=105n
  meas tran dp_before find v(cmp) at=59n
  meas tran dn_before find v(cmn) at=59n
  meas tran dp_after find v(cmp) at=105n
  meas tran dn_after find v(cmn) at=105n
  let out_high = out_end gt v(vdda)[0]/2
  set decision = $&out_high
  set kick_diff = "$&dp_after - $&dn_after - $&dp_before + $&dn_before"
  set kick_cm = "($&dp_after + $&dn_after - $&dp_before - $&dn_before)/2"
  set done_plot = $curplot
  setplot const
  destroy $done_plot
  let kick_diff_mv = 1e3*($kick_diff)
  let kick_cm_mv = 1e3*($kick_cm)
  let high_out = $decision
  if step eq 0 and high_out
    let ok = 0
  end
  if step eq 1 and not high_out
    let ok = 0
  end
  if step ge 2
    if high_out
      let high = vdiff
    else
      let low = vdiff
    end
  end
  let step = step + 1
end

* report the trip point, or a flag value when the search range missed it
if ok
  let offset_mv = 1e3*(low + high)/2
else
  let offset_mv = 999
end
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_cm_mv = $&kick_cm_mv"
.endc
.end
