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

* output inverter
xmp3 Y n1 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ; ns edges into about 50 fF
xmn3 Y n1 VSS VSS sg13_hv_nmos w=1u l=0.45u ; ns edges into about 50 fF

.ends gc_lsup
