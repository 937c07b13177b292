* gc_idac 6-bit current DAC
.subckt gc_idac VDDA VSS EN IREF B5 B4 B3 B2 B1 B0 IX1 IX2 IX3 IX4

* invert enable
XMenable_p enable_n EN VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMenable_n enable_n EN VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches

* invert the bits for the dump switches
XMinvert5_p B5_n B5 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMinvert5_n B5_n B5 VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches
XMinvert4_p B4_n B4 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMinvert4_n B4_n B4 VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches
XMinvert3_p B3_n B3 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMinvert3_n B3_n B3 VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches
XMinvert2_p B2_n B2 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMinvert2_n B2_n B2 VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches
XMinvert1_p B1_n B1 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMinvert1_n B1_n B1 VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches
XMinvert0_p B0_n B0 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMinvert0_n B0_n B0 VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches

* clamp the mirror gate when disabled
XMclamp_gate gate enable_n VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches

* reference, 42 units in series with a copy of the output switch
* The cascode gate is taken from a diode stacked on the reference, so every
* unit sees the reference's own drain voltage and the ratio holds at code 0.
XMref_cascode IREF IREF ref_drain VSS sg13_hv_nmos w=20u l=1u ; 0.1 V of Vgs change over the 2.5:1 current span
XMref_switch ref_drain EN gate VSS sg13_hv_nmos w=2u l=0.5u   ; same drop as the output switches
XMref gate gate VSS VSS sg13_hv_nmos w=42u l=12u ng=42      ; 0.11 uA units of 1u/12u, 0.3% sigma over 42 units

* dump for the units that are switched off
* An idle unit is steered here instead of being cut off, so its drain stays
* near the cascode source and no channel charge kicks the shared gate when
* the code changes.
XMdump_cascode VDDA IREF dump VSS sg13_hv_nmos w=60u l=1u ; up to 29 uA at code 0

* output 1
XMcascode1 IX1 IREF common1 VSS sg13_hv_nmos w=20u l=1u ; shields the output from the pin voltage, 650 MOhm at 12 uA
XMswitch1_f common1 EN drain1_f VSS sg13_hv_nmos w=2u l=0.5u ; minimum size, it only switches
XMswitch1_5 common1 B5 drain1_5 VSS sg13_hv_nmos w=2u l=0.5u ; a few mV at 3.7 uA, little gate charge
XMswitch1_4 common1 B4 drain1_4 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch1_3 common1 B3 drain1_3 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch1_2 common1 B2 drain1_2 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch1_1 common1 B1 drain1_1 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch1_0 common1 B0 drain1_0 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMdump1_5 dump B5_n drain1_5 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMdump1_4 dump B4_n drain1_4 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump1_3 dump B3_n drain1_3 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump1_2 dump B2_n drain1_2 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump1_1 dump B1_n drain1_1 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump1_0 dump B0_n drain1_0 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMunit1_f drain1_f gate VSS VSS sg13_hv_nmos w=42u l=12u ng=42 ; fixed 4.8 uA
XMunit1_5 drain1_5 gate VSS VSS sg13_hv_nmos w=32u l=12u ng=32 ; whole unit fingers keep the binary ratio exact
XMunit1_4 drain1_4 gate VSS VSS sg13_hv_nmos w=16u l=12u ng=16 ; binary weight in units of 1u/12u, long for matching
XMunit1_3 drain1_3 gate VSS VSS sg13_hv_nmos w=8u l=12u ng=8 ; binary weight in units of 1u/12u, long for matching
XMunit1_2 drain1_2 gate VSS VSS sg13_hv_nmos w=4u l=12u ng=4 ; binary weight in units of 1u/12u, long for matching
XMunit1_1 drain1_1 gate VSS VSS sg13_hv_nmos w=2u l=12u ng=2 ; binary weight in units of 1u/12u, long for matching
XMunit1_0 drain1_0 gate VSS VSS sg13_hv_nmos w=1u l=12u ; binary weight in units of 1u/12u, long for matching

* output 2
XMcascode2 IX2 IREF common2 VSS sg13_hv_nmos w=20u l=1u ; shields the output from the pin voltage, 650 MOhm at 12 uA
XMswitch2_f common2 EN drain2_f VSS sg13_hv_nmos w=2u l=0.5u ; minimum size, it only switches
XMswitch2_5 common2 B5 drain2_5 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch2_4 common2 B4 drain2_4 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch2_3 common2 B3 drain2_3 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch2_2 common2 B2 drain2_2 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch2_1 common2 B1 drain2_1 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch2_0 common2 B0 drain2_0 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMdump2_5 dump B5_n drain2_5 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump2_4 dump B4_n drain2_4 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump2_3 dump B3_n drain2_3 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump2_2 dump B2_n drain2_2 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump2_1 dump B1_n drain2_1 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump2_0 dump B0_n drain2_0 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMunit2_f drain2_f gate VSS VSS sg13_hv_nmos w=42u l=12u ng=42 ; same as XMunit1_f
XMunit2_5 drain2_5 gate VSS VSS sg13_hv_nmos w=32u l=12u ng=32 ; same as XMunit1_5
XMunit2_4 drain2_4 gate VSS VSS sg13_hv_nmos w=16u l=12u ng=16 ; binary weight in units of 1u/12u, long for matching
XMunit2_3 drain2_3 gate VSS VSS sg13_hv_nmos w=8u l=12u ng=8 ; binary weight in units of 1u/12u, long for matching
XMunit2_2 drain2_2 gate VSS VSS sg13_hv_nmos w=4u l=12u ng=4 ; binary weight in units of 1u/12u, long for matching
XMunit2_1 drain2_1 gate VSS VSS sg13_hv_nmos w=2u l=12u ng=2 ; binary weight in units of 1u/12u, long for matching
XMunit2_0 drain2_0 gate VSS VSS sg13_hv_nmos w=1u l=12u ; binary weight in units of 1u/12u, long for matching

* output 3
XMcascode3 IX3 IREF common3 VSS sg13_hv_nmos w=20u l=1u ; shields the output from the pin voltage, 650 MOhm at 12 uA
XMswitch3_f common3 EN drain3_f VSS sg13_hv_nmos w=2u l=0.5u ; minimum size, it only switches
XMswitch3_5 common3 B5 drain3_5 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch3_4 common3 B4 drain3_4 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch3_3 common3 B3 drain3_3 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch3_2 common3 B2 drain3_2 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch3_1 common3 B1 drain3_1 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch3_0 common3 B0 drain3_0 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMdump3_5 dump B5_n drain3_5 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump3_4 dump B4_n drain3_4 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump3_3 dump B3_n drain3_3 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump3_2 dump B2_n drain3_2 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump3_1 dump B1_n drain3_1 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump3_0 dump B0_n drain3_0 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMunit3_f drain3_f gate VSS VSS sg13_hv_nmos w=42u l=12u ng=42 ; same as XMunit1_f
XMunit3_5 drain3_5 gate VSS VSS sg13_hv_nmos w=32u l=12u ng=32 ; same as XMunit1_5
XMunit3_4 drain3_4 gate VSS VSS sg13_hv_nmos w=16u l=12u ng=16 ; binary weight in units of 1u/12u, long for matching
XMunit3_3 drain3_3 gate VSS VSS sg13_hv_nmos w=8u l=12u ng=8 ; binary weight in units of 1u/12u, long for matching
XMunit3_2 drain3_2 gate VSS VSS sg13_hv_nmos w=4u l=12u ng=4 ; binary weight in units of 1u/12u, long for matching
XMunit3_1 drain3_1 gate VSS VSS sg13_hv_nmos w=2u l=12u ng=2 ; binary weight in units of 1u/12u, long for matching
XMunit3_0 drain3_0 gate VSS VSS sg13_hv_nmos w=1u l=12u ; binary weight in units of 1u/12u, long for matching

* output 4
XMcascode4 IX4 IREF common4 VSS sg13_hv_nmos w=20u l=1u ; shields the output from the pin voltage, 650 MOhm at 12 uA
XMswitch4_f common4 EN drain4_f VSS sg13_hv_nmos w=2u l=0.5u ; minimum size, it only switches
XMswitch4_5 common4 B5 drain4_5 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch4_4 common4 B4 drain4_4 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch4_3 common4 B3 drain4_3 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch4_2 common4 B2 drain4_2 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch4_1 common4 B1 drain4_1 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMswitch4_0 common4 B0 drain4_0 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMswitch1_5
XMdump4_5 dump B5_n drain4_5 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump4_4 dump B4_n drain4_4 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump4_3 dump B3_n drain4_3 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump4_2 dump B2_n drain4_2 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump4_1 dump B1_n drain4_1 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMdump4_0 dump B0_n drain4_0 VSS sg13_hv_nmos w=2u l=0.5u ; same as XMdump1_5
XMunit4_f drain4_f gate VSS VSS sg13_hv_nmos w=42u l=12u ng=42 ; same as XMunit1_f
XMunit4_5 drain4_5 gate VSS VSS sg13_hv_nmos w=32u l=12u ng=32 ; same as XMunit1_5
XMunit4_4 drain4_4 gate VSS VSS sg13_hv_nmos w=16u l=12u ng=16 ; binary weight in units of 1u/12u, long for matching
XMunit4_3 drain4_3 gate VSS VSS sg13_hv_nmos w=8u l=12u ng=8 ; binary weight in units of 1u/12u, long for matching
XMunit4_2 drain4_2 gate VSS VSS sg13_hv_nmos w=4u l=12u ng=4 ; binary weight in units of 1u/12u, long for matching
XMunit4_1 drain4_1 gate VSS VSS sg13_hv_nmos w=2u l=12u ng=2 ; binary weight in units of 1u/12u, long for matching
XMunit4_0 drain4_0 gate VSS VSS sg13_hv_nmos w=1u l=12u ; binary weight in units of 1u/12u, long for matching

.ends gc_idac
