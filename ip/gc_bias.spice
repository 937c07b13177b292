* gc_bias constant-gm reference
.subckt gc_bias VDDA VSS EN IB1 IB2 IB3 IB4 IY1 IY2 IY3 IY4 VCASN VCASP ICMX ICMY ICMM IREF

* invert enable
XMenable_p enable_n EN VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMenable_n enable_n EN VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches

* beta multiplier, 4 uA a branch
* The PMOS pair runs at the input pair's current density, so the cores' gm_in
* follows 1/R. The loop devices are long so that its current moves little
* with VDDA and gm_in stays within 1% of 1/R from -40 to 125 C.
XMref_diode bias_p bias_p VDDA VDDA sg13_hv_pmos w=8u l=4u ; K = 1 side of the beta multiplier, long for matching
XMref_wide bias_n bias_p resistor_low resistor_low sg13_hv_pmos w=8u l=4u m=4 ; K = 4
XRref VDDA resistor_low VDDA rppd w=1u l=50u b=3 ; 0.2 V at 4 uA
XMref_sink bias_p bias_n VSS VSS sg13_hv_nmos w=8.8u l=8u ; long against VDDA, 12u would slow the start-up past 1.3 us
XMref_nmos bias_n bias_n VSS VSS sg13_hv_nmos w=8.8u l=8u ; same as XMref_sink

* start-up
* The weak load pulls the start node up until the reference current flows,
* and the sense device then holds it down.
XMstart_load start enable_n VDDA VDDA sg13_hv_pmos w=0.5u l=30u ; weak pull-up, a few nA
XMstart_sense start bias_n VSS VSS sg13_hv_nmos w=4.4u l=4u ; holds the start node down once current flows
XMstart bias_p start VSS VSS sg13_hv_nmos w=1u l=1u ; pulls the PMOS diode on at start-up
XMstart_clamp start enable_n VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches

* clamp reference when disabled
XMclamp_p bias_p EN VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMclamp_n bias_n enable_n VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches

* cascode gate voltages, 2 uA each
XMcasn_feed VCASN bias_p VDDA VDDA sg13_hv_pmos w=4u l=4u ; 2 uA from the reference
XMcasn_diode VCASN VCASN VSS VSS sg13_hv_nmos w=1u l=6u ; one sink plus one cascode overdrive above threshold
XMcasp_sink VCASP bias_n VSS VSS sg13_hv_nmos w=2.2u l=4u ; 2 uA from the reference
XMcasp_diode VCASP VCASP VDDA VDDA sg13_hv_pmos w=1u l=8u ; 1.8 V below VDDA

* core tail bias, 7.7 uA
* Keep these at L = 4u against the 8u diode. Their drain conductance lets
* gm_in rise about 1% from 3.0 to 3.6 V, which cancels the fall of the
* squarer gain over the same range.
XMib1 IB1 bias_n VSS VSS sg13_hv_nmos w=4.4u l=4u m=2 ; 7.7 uA, twice the branch current
XMib2 IB2 bias_n VSS VSS sg13_hv_nmos w=4.4u l=4u m=2 ; same as XMib1
XMib3 IB3 bias_n VSS VSS sg13_hv_nmos w=4.4u l=4u m=2 ; same as XMib1
XMib4 IB4 bias_n VSS VSS sg13_hv_nmos w=4.4u l=4u m=2 ; same as XMib1

* squarer references, 11.5 uA
XMiy1 IY1 bias_p VDDA VDDA sg13_hv_pmos w=23.4u l=4u ; same L as IREF, so I_X / I_Y holds over VDDA
XMiy2 IY2 bias_p VDDA VDDA sg13_hv_pmos w=23.4u l=4u ; same as XMiy1
XMiy3 IY3 bias_p VDDA VDDA sg13_hv_pmos w=23.4u l=4u ; same as XMiy1
XMiy4 IY4 bias_p VDDA VDDA sg13_hv_pmos w=23.4u l=4u ; same as XMiy1

* common-mode feedback bias, 3.8, 1.9 and 3.8 uA
XMicmx ICMX bias_n VSS VSS sg13_hv_nmos w=4.4u l=4u ; 3.8 uA for the 12 pF node
XMicmy ICMY bias_n VSS VSS sg13_hv_nmos w=2.2u l=4u ; 1.9 uA, half for the 6 pF node
XMicmm ICMM bias_n VSS VSS sg13_hv_nmos w=4.4u l=4u ; 3.8 uA for the 13 pF master node

* DAC reference, 3.9 uA
XMiref IREF bias_p VDDA VDDA sg13_hv_pmos w=7.9u l=4u ; centres the calibrated codes, 12 at ff_cold to 45 at ss_hot

.ends gc_bias
