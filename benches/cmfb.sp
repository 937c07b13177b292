guaranteedcutoff common-mode loops of node X, node Y and the master, each broken at its CMFB's port

* Each break closes DC through a large inductor, drives the CMFB's port with a common-mode test
* voltage through a large capacitor, and copies the current that the CMFB takes into its node with
* a current-controlled source, so the node sees exactly what the CMFB would draw.

.param lbreak=1e9 cbreak=1
.param code=28 mstate=0

* master with its CMFB's port brought out
* Its instances are those of gc_master, with XCM on SP and SN instead of MOP and MON; a unit
* test holds the two in step.
.subckt gc_master_open VDDA VSS EN CALON PRESET CHOP SWAP STROBE VCM T1P T1N T2P T2N XP XN YP YN
+ IX IB IY VCASN VCASP ICM CMPOUT ENB0 MOP MON SP SN
XM VDDA VSS EN MIP MIN MOP MON IX IB IY VCASN VCASP GPM1 GPM2 GNM1 GNM2 gc_ota
XSW VDDA VSS EN PRESET CHOP SWAP VCM T1P T1N T2P T2N MIP MIN MOP MON CMP CMN XP XN YP YN ENB0
+ gc_calsw
XCM VDDA VSS CALON SP SN VCM ICM gc_cmfb
XCMP CMP VSS cap_cmim w=90.2u l=90.2u
XCMN CMN VSS cap_cmim w=90.2u l=90.2u
XCP VDDA VSS CALON STROBE CMP CMN CMPOUT gc_comp
CWCP CMP VSS 30f
CWCN CMN VSS 30f
CWOP MOP VSS 20f
CWON MON VSS 20f
.ends gc_master_open

VVDDA vdda 0 {vdd}
VVREF vref_s 0 1.2
RVREF vref_s vref 10
VEN en 0 {vdd}
VOFF off 0 0

* references, bias and the DAC at the code under test
XDIV vref 0 vcm t1p t1n t2p t2n gc_divider
XBIAS vdda 0 en iba ibb ibm ibc iya iyb iym iyc vcasn vcasp icmx icmy icmm iref gc_bias
VB5 b5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
VB4 b4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
VB3 b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VB2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VB1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VB0 b0 0 {vdd*(code - 2*floor(code/2))}
XDAC vdda 0 en iref b5 b4 b3 b2 b1 b0 ixa ixb ixm ixc gc_idac

* the cores' inputs at VCM
VINP inp vcm 0
VINN inn vcm 0

* node X: gm_A and gm_C onto C2
XA vdda 0 en inp inn xp xn ixa iba iya vcasn vcasp gpa1 gpa2 gna1 gna2 gc_ota
XC vdda 0 en inp inn xn xp ixc ibc iyc vcasn vcasp gpc1 gpc2 gnc1 gnc2 gc_ota
XC2P xp 0 cap_cmim w=87u l=87u
XC2N xn 0 cap_cmim w=87u l=87u
XCMX vdda 0 en bxp bxn vcm icmx gc_cmfb

* node Y: core M in the gm_B place through the switches, core B0 off, gm_C's second outputs
XM vdda 0 en mip min mop mon ixm ibm iym vcasn vcasp gpm1 gpm2 gnm1 gnm2 gc_ota
XSW vdda 0 en off off en vcm t1p t1n t2p t2n mip min mop mon cmp cmn inp inn yp yn enb0 gc_calsw
XB0 vdda 0 enb0 inp inn yp yn oxb obb oyb vcasn vcasp gpb1 gpb2 gnb1 gnb2 gc_ota
ROXB oxb 0 1e9
ROBB obb 0 1e9
ROYB oyb 0 1e9
XCD vdda 0 gpc1 gpc2 gnc1 gnc2 vcasn vcasp yn yp gc_outpair
XC1P yp 0 cap_cmim w=57u l=57u
XC1N yn 0 cap_cmim w=57u l=57u
CLP yp 0 0.5p
CLN yn 0 0.5p
XCMY vdda 0 en byp byn vcm icmy gc_cmfb

* master in the search, in the state that mstate selects
* 0 integrates with the outputs straight, 1 crossed (also the strobe), 2 presets C_M
VMPR mpreset 0 {vdd*(mstate > 1.5)}
VMCH mchop 0 {vdd*(mstate > 0.5)*(mstate < 1.5)}
XMS vdda 0 en en mpreset mchop off off vcm t1p t1n t2p t2n vcm vcm vcm vcm
+ ixb ibb iyb vcasn vcasp icmm mcmp menb0 nop non bmp bmn gc_master_open

* loop breaks
LXP xp bxp {lbreak}
LXN xn bxn {lbreak}
CXP txp bxp {cbreak}
CXN txn bxn {cbreak}
VTXP txp 0 dc 0 ac 1
VTXN txn 0 dc 0 ac 1
FXP xp 0 VTXP -1
FXN xn 0 VTXN -1
LYP yp byp {lbreak}
LYN yn byn {lbreak}
CYP typ byp {cbreak}
CYN tyn byn {cbreak}
VTYP typ 0 dc 0 ac 1
VTYN tyn 0 dc 0 ac 1
FYP yp 0 VTYP -1
FYN yn 0 VTYN -1
LMP nop bmp {lbreak}
LMN non bmn {lbreak}
CMP tmp bmp {cbreak}
CMN tmn bmn {cbreak}
VTMP tmp 0 dc 0 ac 1
VTMN tmn 0 dc 0 ac 1
FMP nop 0 VTMP -1
FMN non 0 VTMN -1

* hold each node's operating point at 0.9 V through a large inductor, so the loop gain is taken
* where the loop regulates whatever its sign
VHOLD hold 0 0.9
LHXP xp hold {lbreak}
LHXN xn hold {lbreak}
LHYP yp hold {lbreak}
LHYN yn hold {lbreak}
LHMP nop hold {lbreak}
LHMN non hold {lbreak}

.control
set wr_singlescale

* lowest, middle and highest code, each with the master in its three states
foreach code 0 32 63
  foreach mstate 0 1 2
    alterparam code = $code
    alterparam mstate = $mstate
    reset
    echo "cmfb: code $code, master state $mstate"
    ac dec 40 1k 1G
    let tm = -(v(nop) + v(non)) / (v(bmp) + v(bmn))
    let tmr = real(tm)
    let tmi = imag(tm)
    wrdata loop_m{$mstate}_{$code}.txt tmr tmi
    if $mstate eq 0
      let tx = -(v(xp) + v(xn)) / (v(bxp) + v(bxn))
      let ty = -(v(yp) + v(yn)) / (v(byp) + v(byn))
      let txr = real(tx)
      let txi = imag(tx)
      let tyr = real(ty)
      let tyi = imag(ty)
      wrdata loop_x_{$code}.txt txr txi
      wrdata loop_y_{$code}.txt tyr tyi
    end
  end
end
.endc
.end
