* gc_lsup level shifter up
.subckt gc_lsup VDDD VDDA VSS A Y

* input inverter
xmp0 ab a VDDD VDDD sg13_hv_pmos w=1u l=0.4u ; twice the nmos, fast rise at 1.08 V
xmn0 ab a VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum useful size

* pull-downs and cross-coupled loads
* The loads are long and narrow so that the pull-downs, driven with only VDDD, win at ss -40 C.
xmn1 n1 a VSS VSS sg13_hv_nmos w=2u l=0.45u ; 2x the load current at 1.08 V, ss -40 C
xmn2 n2 ab VSS VSS sg13_hv_nmos w=2u l=0.45u ; same as xmn1
xmp1 n1 n2 VDDA VDDA sg13_hv_pmos w=0.5u l=1u ; weak load, loses to xmn1
xmp2 n2 n1 VDDA VDDA sg13_hv_pmos w=0.5u l=1u ; same as xmp1

* output low without VDDD
* With VDDD off, a and ab sit at VSS and neither pull-down decides the latch.
* The hold path then lifts n1, and xmn4 pulls n2 down once n1 passes its
* threshold. The two diodes keep the hold device in weak inversion while A is
* high, because a PMOS gate at VDDD alone cannot turn it off under VDDA.
xmd1 d1 d1 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; one threshold drop
xmd2 d2 d2 d1 VDDA sg13_hv_pmos w=1u l=0.5u ; second drop, at most 75 nA with A high
xmp4 n1 a d2 VDDA sg13_hv_pmos w=0.3u l=10u ; hold, small drain on n1
xmn4 n2 n1 VSS VSS sg13_hv_nmos w=0.5u l=1u ; beats xmp2 with n1 two drops below VDDA

* bias the latch while VDDA ramps
* Below about 0.6 V of VDDA the latch decides on leakage and stray charge, and
* without this capacitor it settled with n1 low in some 100 us ramps. Making n2
* lag n1 sets Y low before the hold path conducts.
XC1 n2 VSS cap_cmim w=1.8u l=1.8u ; 5 fF, enough for 100 us ramps at every corner

* output inverter
xmp3 Y n1 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ; ns edges into about 50 fF
xmn3 Y n1 VSS VSS sg13_hv_nmos w=1u l=0.45u ; ns edges into about 50 fF

.ends gc_lsup
