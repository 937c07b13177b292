* gc_ready analog ready flag
.subckt gc_ready VDDA VSS EN VCASN VCASP VCM RDY

* invert enable
XMenable_p enable_n EN VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ; minimum size, it only switches
XMenable_n enable_n EN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; minimum size, it only switches

* cut the VCASP branches while disabled
* VCASN and VCASP take microseconds to fall back after enable drops, so the
* branches that they feed are switched by enable to draw nothing while it is low.
XMswitch switched enable_n VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; a few mV at 1.5 uA

* sense the reference current
* VCASN sits at VSS until the reference current flows. The weak stack then
* holds no_bias high, and the sense device pulls it down once VCASN rises.
XMsense_1 stack_1 VCASN VDDA VDDA sg13_hv_pmos w=0.3u l=10u ; three in series, 0.2 to 0.6 uA
XMsense_2 stack_2 VCASN stack_1 VDDA sg13_hv_pmos w=0.3u l=10u ; same as XMsense_1
XMsense_3 no_bias VCASN stack_2 VDDA sg13_hv_pmos w=0.3u l=10u ; same as XMsense_1
XMsense_on no_bias EN sense_tail VSS sg13_hv_nmos w=0.5u l=0.5u ; minimum size, it only switches
XMsense_n sense_tail VCASN VSS VSS sg13_hv_nmos w=4u l=6u ; four VCASN diodes, trips at 0.6 to 0.8 V of VCASN

* wait for the reference to settle
* The reference current settles about 1.1 us after enable. VCASN and VCASP
* carry the cascode gates of the whole core and settle later, by up to 2 us
* when VDDA comes up after enable. A current from VCASP charges the capacitor to
* half VDDA in about 1 us after the sense trips. Without the core's load on
* VCASP, its start-up dip shortens this wait.
XMdelay_1 delay_feed VCASP switched VDDA sg13_hv_pmos w=0.3u l=10u ; two in series, 0.24 uA from the 2 uA VCASP diode
XMdelay_2 delay VCASP delay_feed VDDA sg13_hv_pmos w=0.3u l=10u ; same as XMdelay_1
XMdelay_reset delay no_bias VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; empties the capacitor within 0.1 us
XCdelay delay VSS cap_cmim w=9u l=9u ; 0.12 pF
XMsettled_p unsettled delay VDDA VDDA sg13_hv_pmos w=0.3u l=4u ; long pair, little current through the slow edge
XMsettled_n unsettled delay VSS VSS sg13_hv_nmos w=0.3u l=8u ; trips near half VDDA
XCunsettled unsettled VSS cap_cmim w=2.6u l=2.6u ; 10 fF, the load its wiring will add; bare, ngspice stopped as it tripped at ff_cold

* lower edge of the VCM window, 0.58 to 0.73 V
XMlow_load below VCASP switched VDDA sg13_hv_pmos w=0.3u l=10u ; 0.5 uA from the VCASP diode
XMlow_in below VCM VSS VSS sg13_hv_nmos w=1u l=1u ; near threshold at 0.5 uA
XCbelow below VSS cap_cmim w=2.6u l=2.6u ; 10 fF, as on unsettled

* upper edge of the VCM window, 1.17 to 1.32 V
* The long input runs at a large overdrive, whose rise with temperature under
* the constant-gm current offsets the fall of the threshold.
XMhigh_load under VCASP switched VDDA sg13_hv_pmos w=0.3u l=10u ; 0.5 uA from the VCASP diode
XMhigh_in under VCM VSS VSS sg13_hv_nmos w=0.3u l=10u ; about 1.2 V of gate voltage at 0.5 uA
XMhigh_off under enable_n VSS VSS sg13_hv_nmos w=0.3u l=0.5u ; defines the node while the bias is off
XCunder under VSS cap_cmim w=2.6u l=2.6u ; 10 fF, as on unsettled
XMabove_p above under VDDA VDDA sg13_hv_pmos w=0.3u l=1u ; minimum size, it only switches
XMabove_n above under VSS VSS sg13_hv_nmos w=0.3u l=1u ; minimum size, it only switches

* ready only when nothing is missing
XMnor_p1 nor_1 enable_n VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; four in series, ns edges into the shifter
XMnor_p2 nor_2 unsettled nor_1 VDDA sg13_hv_pmos w=1u l=0.5u ; same as XMnor_p1
XMnor_p3 nor_3 below nor_2 VDDA sg13_hv_pmos w=1u l=0.5u ; same as XMnor_p1
XMnor_p4 RDY above nor_3 VDDA sg13_hv_pmos w=1u l=0.5u ; same as XMnor_p1
XMnor_n1 RDY enable_n VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; minimum size, it only switches
XMnor_n2 RDY unsettled VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; same as XMnor_n1
XMnor_n3 RDY below VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; same as XMnor_n1
XMnor_n4 RDY above VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; same as XMnor_n1

.ends gc_ready
