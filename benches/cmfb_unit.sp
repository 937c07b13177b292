guaranteedcutoff common-mode feedback: loop gain at nodes X, Y and the master node

.include $ROOT/ip/gc_cmfb.spice

.param imbalance=0

* supplies and references
VVDDA vdda 0 {vdd}
VEN en 0 {vdd}
VVCM vcm 0 0.9
IIBX ibx 0 4u
IIBY iby 0 2u
IIBM ibm 0 4u

* test sources into every CMFB pin through the break, in phase for the loop gain
* The 1 GH chokes close the loop at DC only, and each F source returns the
* CMFB pin current to its node, so v(node)/v(test) is the opened loop.
VTEST test 0 dc 0 ac 1
VTESTN testn 0 dc 0 ac 1

* node X: 12 pF a side, cores as 100 nS and a DC imbalance pushed into the node
XCX vdda 0 en px nx vcm ibx gc_cmfb
LXP px xp 1G
LXN nx xn 1G
VAXP test txp 0
VAXN testn txn 0
CBXP txp px 1
CBXN txn nx 1
FXP xp 0 VAXP 1
FXN xn 0 VAXN 1
CXP xp 0 12p
CXN xn 0 12p
RXP xp vcm 10Meg
RXN xn vcm 10Meg
IXP 0 xp {imbalance}
IXN 0 xn {imbalance}

* node Y: 6 pF a side
XCY vdda 0 en py ny vcm iby gc_cmfb
LYP py yp 1G
LYN ny yn 1G
VAYP test typ 0
VAYN testn tyn 0
CBYP typ py 1
CBYN tyn ny 1
FYP yp 0 VAYP 1
FYN yn 0 VAYN 1
CYP yp 0 6p
CYN yn 0 6p
RYP yp vcm 10Meg
RYN yn vcm 10Meg
IYP 0 yp {imbalance}
IYN 0 yn {imbalance}

* master node: 13.3 pF a side
XCM vdda 0 en pm nm vcm ibm gc_cmfb
LMP pm mp 1G
LMN nm mn 1G
VAMP test tmp 0
VAMN testn tmn 0
CBMP tmp pm 1
CBMN tmn nm 1
FMP mp 0 VAMP 1
FMN mn 0 VAMN 1
CMP mp 0 13.3p
CMN mn 0 13.3p
RMP mp vcm 10Meg
RMN mn vcm 10Meg
IMP 0 mp {imbalance}
IMN 0 mn {imbalance}

.control
let worst = 180
foreach case 0 1 2
  if $case = 0
    alterparam imbalance = 0
    set tag = zero
  end
  if $case = 1
    alterparam imbalance = 5u
    set tag = plus5ua
  end
  if $case = 2
    alterparam imbalance = -5u
    set tag = minus5ua
  end
  echo "cmfb_unit: imbalance $tag a side"
  reset
  op
  let shift_x = 1000*(v(xp) - 0.9)
  let shift_y = 1000*(v(yp) - 0.9)
  let shift_m = 1000*(v(mp) - 0.9)
  let idd_ua = -1e6*i(vvdda)
  echo "cm_shift_mv_x_$tag = $&shift_x"
  echo "cm_shift_mv_y_$tag = $&shift_y"
  echo "cm_shift_mv_m_$tag = $&shift_m"
  echo "idd_ua_three_$tag = $&idd_ua"
  ac dec 40 10 1G
  foreach node x y m
    let loop = -v({$node}p)/v(test)
    let gain = mag(loop)
    let phase = 180/pi*cph(loop)
    let fu = -1
    meas ac fu when gain=1 fall=1
    if fu > 0
      meas ac pu find phase at=fu
      let margin = 180 + pu
      let fu_mhz = fu/1e6
      let dc_gain = gain[0]
      echo "phase_margin_deg_{$node}_$tag = $&margin"
      echo "unity_mhz_{$node}_$tag = $&fu_mhz"
      echo "loop_gain_dc_{$node}_$tag = $&dc_gain"
      if margin < worst
        let worst = margin
      end
    else
      echo "cmfb_unit: no unity crossing at node $node"
      let worst = -1
    end
  end
  destroy all
end

echo "cmfb_unit: differential conductance of each CMFB at 1 kHz"
alterparam imbalance = 0
reset
alter @vtestn[acphase] = 180
ac lin 1 1k 1k
foreach node x y m
  let conductance = 1e9*real((i(va{$node}p) - i(va{$node}n))/(v(p{$node}) - v(n{$node})))
  echo "gdiff_ns_$node = $&conductance"
end
destroy all

echo "cmfb_unit: disabled"
alter ven dc = 0
alter iibx dc = 0
alter iiby dc = 0
alter iibm dc = 0
op
let idd_off = -1e9*i(vvdda)
echo "ioff_na = $&idd_off"

echo "phase_margin_deg = $&worst"
.endc
.end
