guaranteedcutoff common-mode loops of node X, node Y and the master, each broken at its CMFB's port

* Each break closes DC through a large inductor, drives the CMFB's port with a common-mode test
* voltage through a large capacitor, and copies the current that the CMFB takes into its node with
* a current-controlled source, so the node sees exactly what the CMFB would draw.

.param lbreak=1e9 cbreak=1

VVDDA vdda 0 {vdd}
VVREF vref_s 0 1.2
RVREF vref_s vref 10
VEN en 0 {vdd}
VOFF off 0 0

* references, bias and the DAC at code 28
XDIV vref 0 vcm t1p t1n t2p t2n gc_divider
XBIAS vdda 0 en iba ibb ibm ibc iya iyb iym iyc vcasn vcasp icmx icmy icmm iref gc_bias
VB5 b5 0 0
VB4 b4 0 {vdd}
VB3 b3 0 {vdd}
VB2 b2 0 {vdd}
VB1 b1 0 0
VB0 b0 0 0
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

* master: a second core on C_M with its inputs at VCM, as between two integrations
XM2 vdda 0 en inp inn nop non ixb ibb iyb vcasn vcasp gpn1 gpn2 gnn1 gnn2 gc_ota
XCMP nop 0 cap_cmim w=93u l=93u
XCMN non 0 cap_cmim w=93u l=93u
XCMM vdda 0 en bmp bmn vcm icmm gc_cmfb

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
ac dec 40 1k 1G
let tx = -(v(xp) + v(xn)) / (v(bxp) + v(bxn))
let ty = -(v(yp) + v(yn)) / (v(byp) + v(byn))
let tm = -(v(nop) + v(non)) / (v(bmp) + v(bmn))
let txr = real(tx)
let txi = imag(tx)
let tyr = real(ty)
let tyi = imag(ty)
let tmr = real(tm)
let tmi = imag(tm)
wrdata loop_x.txt txr txi
wrdata loop_y.txt tyr tyi
wrdata loop_m.txt tmr tmi
print v(xp)[0] v(yp)[0] v(nop)[0]
.endc
.end
