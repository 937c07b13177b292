* gc_calsw calibration switches
.subckt gc_calsw VDDA VSS EN PRESET CHOP SWAP VCM T1P T1N T2P T2N MIP MIN MOP MON CMP CMN XP XN YP YN
+ ENB0

* control complements
xmp1 preset_n PRESET VDDA VDDA sg13_hv_pmos w=1u l=0.4u ; small gate
xmn1 preset_n PRESET VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmp2 chop_n CHOP VDDA VDDA sg13_hv_pmos w=1u l=0.4u ; small gate
xmn2 chop_n CHOP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmp3 swap_n SWAP VDDA VDDA sg13_hv_pmos w=1u l=0.4u ; small gate
xmn3 swap_n SWAP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmp4 on_swap swap_n VDDA VDDA sg13_hv_pmos w=2u l=0.4u ; drives four switch gates
xmn4 on_swap swap_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives four switch gates

* preset decode, PRESET and not SWAP
xmp5 on_preset_a SWAP VDDA VDDA sg13_hv_pmos w=2u l=0.4u ; two in series
xmp6 on_preset preset_n on_preset_a VDDA sg13_hv_pmos w=2u l=0.4u ; two in series
xmn5 on_preset SWAP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmn6 on_preset preset_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate

* step decode, straight and crossed
xmp7 on_step_a SWAP VDDA VDDA sg13_hv_pmos w=3u l=0.4u ; three in series
xmp8 on_step_b PRESET on_step_a VDDA sg13_hv_pmos w=3u l=0.4u ; three in series
xmp9 on_step CHOP on_step_b VDDA sg13_hv_pmos w=3u l=0.4u ; three in series
xmn7 on_step SWAP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmn8 on_step PRESET VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmn9 on_step CHOP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmp10 on_cross_a SWAP VDDA VDDA sg13_hv_pmos w=3u l=0.4u ; three in series
xmp11 on_cross_b PRESET on_cross_a VDDA sg13_hv_pmos w=3u l=0.4u ; three in series
xmp12 on_cross chop_n on_cross_b VDDA sg13_hv_pmos w=3u l=0.4u ; three in series
xmn10 on_cross SWAP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmn11 on_cross PRESET VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmn12 on_cross chop_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate

* output decode, break before make
* The two output phases are cross-coupled NOR gates, so one phase must be off before the other turns on. An overlap would short the C_M plates in mid-integration.
* Core M leaves the plates during the preset too, so its offset current does not load the target taps.
* Each phase also waits for on_preset to fall, so the plates never meet the preset short and load.
xmp13 out_a SWAP VDDA VDDA sg13_hv_pmos w=5u l=0.4u ; five in series
xmp14 out_b CHOP out_a VDDA sg13_hv_pmos w=5u l=0.4u ; five in series
xmp15 out_c PRESET out_b VDDA sg13_hv_pmos w=5u l=0.4u ; five in series
xmp27 out_d on_preset out_c VDDA sg13_hv_pmos w=5u l=0.4u ; five in series
xmp16 on_out on_out_x out_d VDDA sg13_hv_pmos w=5u l=0.4u ; five in series
xmn13 on_out SWAP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmn14 on_out CHOP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmn15 on_out PRESET VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmn27 on_out on_preset VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmn16 on_out on_out_x VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmp17 out_x_a SWAP VDDA VDDA sg13_hv_pmos w=5u l=0.4u ; five in series
xmp18 out_x_b chop_n out_x_a VDDA sg13_hv_pmos w=5u l=0.4u ; five in series
xmp19 out_x_c PRESET out_x_b VDDA sg13_hv_pmos w=5u l=0.4u ; five in series
xmp28 out_x_d on_preset out_x_c VDDA sg13_hv_pmos w=5u l=0.4u ; five in series
xmp20 on_out_x on_out out_x_d VDDA sg13_hv_pmos w=5u l=0.4u ; five in series
xmn17 on_out_x SWAP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmn18 on_out_x chop_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmn19 on_out_x PRESET VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmn28 on_out_x on_preset VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmn20 on_out_x on_out VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate

* master inputs
xms1 MIP on_swap XP VSS sg13_hv_nmos w=4u l=0.45u ; about 1.2 kOhm at ss, 125 C, little capacitance on node X
xms2 MIN on_swap XN VSS sg13_hv_nmos w=4u l=0.45u ; same as xms1
xms3 MIP on_preset VCM VSS sg13_hv_nmos w=4u l=0.45u ; about 1.2 kOhm at ss, 125 C
xms4 MIN on_preset VCM VSS sg13_hv_nmos w=4u l=0.45u ; same as xms3
xms5 MIP on_step T1P VSS sg13_hv_nmos w=4u l=0.45u ; about 1.2 kOhm at ss, 125 C
xms6 MIN on_step T1N VSS sg13_hv_nmos w=4u l=0.45u ; same as xms5
xms7 MIP on_cross T1N VSS sg13_hv_nmos w=4u l=0.45u ; same as xms5
xms8 MIN on_cross T1P VSS sg13_hv_nmos w=4u l=0.45u ; same as xms5

* master outputs
xms9 MOP on_swap YP VSS sg13_hv_nmos w=4u l=0.45u ; about 1.2 kOhm at ss, 125 C, little capacitance on node Y
xms10 MON on_swap YN VSS sg13_hv_nmos w=4u l=0.45u ; same as xms9
xms11 MOP on_out CMP VSS sg13_hv_nmos w=4u l=0.45u ; about 1.2 kOhm at ss, 125 C
xms12 MON on_out CMN VSS sg13_hv_nmos w=4u l=0.45u ; same as xms11
xms13 MOP on_out_x CMN VSS sg13_hv_nmos w=4u l=0.45u ; same as xms11
xms14 MON on_out_x CMP VSS sg13_hv_nmos w=4u l=0.45u ; same as xms11

* short core M's outputs during the preset
* Its offset current then circulates here, while the master's CMFB holds their common mode.
xms17 MOP on_preset MON VSS sg13_hv_nmos w=4u l=0.45u ; about 1.2 kOhm at ss, 125 C, a few mV for 1 uA

* load core M's outputs during the preset
* Off the plates, core M's outputs carry only their own capacitance, on which the master's
* CMFB loop oscillates. The load leaves with the preset, so C_M alone sets the integration,
* and it floats until the next preset.
xms18 MOP on_preset LDP VSS sg13_hv_nmos w=4u l=0.45u ; about 1.2 kOhm at ss, 125 C, its zero with the load near 28 MHz
xms19 MON on_preset LDN VSS sg13_hv_nmos w=4u l=0.45u ; same as xms18
XCLP LDP VSS cap_cmim w=56u l=56u ; 4.7 pF, 67 degrees at ff_cold, close to node Y's loop
XCLN LDN VSS cap_cmim w=56u l=56u ; same as XCLP

* plate hold decode, PRESET or SWAP
* The plates stay on the target taps after the search, so no node floats once core M has left them.
xmp21 hold_a PRESET VDDA VDDA sg13_hv_pmos w=2u l=0.4u ; two in series
xmp22 hold_n SWAP hold_a VDDA sg13_hv_pmos w=2u l=0.4u ; two in series
xmn21 hold_n PRESET VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmn22 hold_n SWAP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmp23 on_hold hold_n VDDA VDDA sg13_hv_pmos w=2u l=0.4u ; drives two switch gates
xmn23 on_hold hold_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives two switch gates

* capacitor preset
xms15 CMP on_hold T2N VSS sg13_hv_nmos w=8u l=0.45u ; about 600 Ohm at ss, 125 C, 3.0 V, under the 1 kOhm limit
xms16 CMN on_hold T2P VSS sg13_hv_nmos w=8u l=0.45u ; same as xms15

* core B0's enable, EN and not SWAP
* Core B0 holds the gm_B place whenever core M is not in it, so the filter passes signal without a clock too.
xmp24 enb0_n EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u ; small gate
xmp25 enb0_n swap_n VDDA VDDA sg13_hv_pmos w=1u l=0.4u ; small gate
xmn24 enb0_n EN enb0_mid VSS sg13_hv_nmos w=1u l=0.45u ; two in series
xmn25 enb0_mid swap_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; two in series
xmp26 ENB0 enb0_n VDDA VDDA sg13_hv_pmos w=2u l=0.4u ; drives core B0's enable gates
xmn26 ENB0 enb0_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives core B0's enable gates

.ends gc_calsw
