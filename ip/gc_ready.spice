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

* divide VDDA
* The tap sits at 9/28 of VDDA while the supply is low and at 12/31 once it is
* good, so against VCM at 0.9 V it rises at 2.80 V and falls at 2.33 V. The low
* falling level keeps RDY up at 3.0 V with VCM near the top of its window.
* The units' capacitance to the substrate makes the tap lag a rising VDDA by
* about 0.12 V at 0.1 V/us, and the capacitor from VDDA feeds that charge.
XRtop_1 VDDA top_1 VSS rppd w=0.5u l=330u b=0 ; 31 equal units of 170 kOhm, 0.63 uA at 3.3 V
XRtop_2 top_1 top_2 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_3 top_2 top_3 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_4 top_3 top_4 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_5 top_4 top_5 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_6 top_5 top_6 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_7 top_6 top_7 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_8 top_7 top_8 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_9 top_8 top_9 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_10 top_9 top_10 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_11 top_10 top_11 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_12 top_11 top_12 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_13 top_12 top_13 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_14 top_13 top_14 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_15 top_14 top_15 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_16 top_15 top_16 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_17 top_16 top_17 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_18 top_17 top_18 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRtop_19 top_18 tap VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRbottom_1 tap bottom_1 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRbottom_2 bottom_1 bottom_2 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRbottom_3 bottom_2 bottom_3 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRbottom_4 bottom_3 bottom_4 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRbottom_5 bottom_4 bottom_5 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRbottom_6 bottom_5 bottom_6 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRbottom_7 bottom_6 bottom_7 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRbottom_8 bottom_7 bottom_8 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRbottom_9 bottom_8 hysteresis VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRhysteresis_1 hysteresis hysteresis_1 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRhysteresis_2 hysteresis_1 hysteresis_2 VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XRhysteresis_3 hysteresis_2 foot VSS rppd w=0.5u l=330u b=0 ; same as XRtop_1
XCcompensate VDDA tap cap_cmim w=18u l=18u ; 0.48 pF, cancels most of the lag that the units' own capacitance gives on a ramp
XMhysteresis hysteresis supply_low foot VSS sg13_hv_nmos w=1u l=0.5u ; shorts the hysteresis units, a few kOhm against 510 kOhm
XMdivider_on foot EN VSS VSS sg13_hv_nmos w=1u l=0.5u ; cuts the divider while disabled, 0.1% of its ratio

* compare the tap with VCM
* At low VDDA the pair has no headroom, so the comparison must read a low
* supply by default. out rises only on the pair's own current, and the load of
* the next stage wins otherwise. After a short loss of VDDA, out can keep
* about 1 V at -40 C, and the pair needs over 1 us at 1.2 V to pull it down, so
* out is also cleared while the VCM window's upper check still reads above,
* which it does until VDDA can feed its load.
XMlevel_tail_1 level_feed_1 VCASP switched VDDA sg13_hv_pmos w=0.3u l=10u ; three in series, 0.16 uA from the VCASP diode
XMlevel_tail_2 level_feed_2 VCASP level_feed_1 VDDA sg13_hv_pmos w=0.3u l=10u ; same as XMlevel_tail_1
XMlevel_tail_3 pair VCASP level_feed_2 VDDA sg13_hv_pmos w=0.3u l=10u ; same as XMlevel_tail_1
XMlevel_tap mirror tap pair pair sg13_hv_pmos w=4u l=2u ; own well, a few mV of offset
XMlevel_ref out VCM pair pair sg13_hv_pmos w=4u l=2u ; same as XMlevel_tap
XMmirror_in mirror mirror VSS VSS sg13_hv_nmos w=2u l=4u ; long for matching
XMmirror_out out mirror VSS VSS sg13_hv_nmos w=2u l=4u ; same as XMmirror_in
XMout_reset out no_bias VSS VSS sg13_hv_nmos w=0.3u l=0.5u ; clears out until the bias runs
XMout_clear out above VSS VSS sg13_hv_nmos w=0.3u l=0.5u ; clears out while VDDA is too low for the window's load
XCout out VSS cap_cmim w=2.6u l=2.6u ; 10 fF, as on unsettled

* turn the comparison into a logic level
XMsupply_load_1 supply_feed_1 VCASP switched VDDA sg13_hv_pmos w=0.3u l=10u ; three in series, 0.16 uA while the supply is good
XMsupply_load_2 supply_feed_2 VCASP supply_feed_1 VDDA sg13_hv_pmos w=0.3u l=10u ; same as XMsupply_load_1
XMsupply_load_3 supply_raw VCASP supply_feed_2 VDDA sg13_hv_pmos w=0.3u l=10u ; same as XMsupply_load_1
XMsupply_in supply_raw out VSS VSS sg13_hv_nmos w=1u l=1u ; many times the load once out is a volt up
XMsupply_off supply_raw EN VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u ; defines the node while disabled
XCsupply supply_raw VSS cap_cmim w=2.6u l=2.6u ; 10 fF, as on unsettled
XMsupply_good_p supply_good supply_raw VDDA VDDA sg13_hv_pmos w=0.3u l=1u ; minimum size, it only switches
XMsupply_good_n supply_good supply_raw VSS VSS sg13_hv_nmos w=0.3u l=1u ; minimum size, it only switches
XCsupply_good supply_good VSS cap_cmim w=2.6u l=2.6u ; 10 fF, as on unsettled
XMsupply_low_p supply_low supply_good VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ; minimum size, it only switches
XMsupply_low_n supply_low supply_good VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; minimum size, it only switches
XCsupply_low supply_low VSS cap_cmim w=2.6u l=2.6u ; 10 fF, as on unsettled

* ready only when nothing is missing
XMnor_p1 nor_1 enable_n VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; five in series, ns edges into the shifter
XMnor_p2 nor_2 unsettled nor_1 VDDA sg13_hv_pmos w=1u l=0.5u ; same as XMnor_p1
XMnor_p3 nor_3 below nor_2 VDDA sg13_hv_pmos w=1u l=0.5u ; same as XMnor_p1
XMnor_p4 nor_4 above nor_3 VDDA sg13_hv_pmos w=1u l=0.5u ; same as XMnor_p1
XMnor_p5 RDY supply_low nor_4 VDDA sg13_hv_pmos w=1u l=0.5u ; same as XMnor_p1
XCnor nor_4 VSS cap_cmim w=2.6u l=2.6u ; 10 fF, as on unsettled
XMnor_n1 RDY enable_n VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; minimum size, it only switches
XMnor_n2 RDY unsettled VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; same as XMnor_n1
XMnor_n3 RDY below VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; same as XMnor_n1
XMnor_n4 RDY above VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; same as XMnor_n1
XMnor_n5 RDY supply_low VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; same as XMnor_n1

.ends gc_ready
