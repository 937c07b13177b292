* gc_biquad filter section

.subckt gc_biquad VDDA VSS EN ENB0 INP INN OUTP OUTN XP XN IXA IXB IXC IBA IBB IBC IYA IYB IYC
+ VCASN VCASP ICMX ICMY VCM

* gm_A, input to node X
XA VDDA VSS EN INP INN XP XN IXA IBA IYA VCASN VCASP GPA1 GPA2 GNA1 GNA2 gc_ota

* gm_B while the search runs (core B0), node X to node Y
XB0 VDDA VSS ENB0 XP XN OUTP OUTN IXB IBB IYB VCASN VCASP GPB1 GPB2 GNB1 GNB2 gc_ota

* gm_C, node Y back onto node X and damping node Y
XC VDDA VSS EN OUTP OUTN XN XP IXC IBC IYC VCASN VCASP GPC1 GPC2 GNC1 GNC2 gc_ota
* crossed onto node Y, so the second output set damps it
XCD VDDA VSS GPC1 GPC2 GNC1 GNC2 VCASN VCASP OUTN OUTP gc_outpair

* common mode of each node
XCMX VDDA VSS EN XP XN VCM ICMX gc_cmfb
XCMY VDDA VSS EN OUTP OUTN VCM ICMY gc_cmfb

* C2 at node X, 12 pF a side with the cores' own and wiring capacitance
XC2P XP VSS cap_cmim w=87u l=87u
XC2N XN VSS cap_cmim w=87u l=87u

* C1 at node Y, 6 pF a side with the 0.5 pF load outside
XC1P OUTP VSS cap_cmim w=57u l=57u
XC1N OUTN VSS cap_cmim w=57u l=57u

* estimated wiring between the cores and to the master
CWXP XP VSS 40f
CWXN XN VSS 40f
CWYP OUTP VSS 40f
CWYN OUTN VSS 40f

.ends gc_biquad
