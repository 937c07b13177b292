* gc_lsdn level shifter down
.subckt gc_lsdn VDDD VDDA VSS A Y

* input inverter on VDDD
* The thick-oxide gate takes the full VDDA swing, and the pmos still turns on with |Vgs| = VDDD.
xmp0 ab A VDDD VDDD sg13_hv_pmos w=2u l=0.4u ; wide for |Vgs| of only 1.08 V
xmn0 ab A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; driven with VDDA, small is enough

* output inverter
xmp1 Y ab VDDD VDDD sg13_hv_pmos w=2u l=0.4u ; ns edges into about 50 fF
xmn1 Y ab VSS VSS sg13_hv_nmos w=1u l=0.45u ; ns edges into about 50 fF

.ends gc_lsdn
