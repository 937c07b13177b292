* gc_cmfb common-mode feedback
.subckt gc_cmfb VDDA VSS EN VP VN VCM IB

* invert enable, minimum size
XMenable_p enable_n EN VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMenable_n enable_n EN VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches

* open the bias pin and clamp every gate line when disabled
* The pin switch is a series PMOS, so the current that gc_bias pulls stops too.
XMswitch_ib IB enable_n bias_p VDDA sg13_hv_pmos w=4u l=0.5u ; 10 mV drop at 4 uA
XMclamp_bias bias_p EN VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMclamp_source source_gate EN VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMclamp_sink sink_gate enable_n VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches
XMclamp_fold fold_gate enable_n VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches

* tails, one IB each
XMbias bias_p bias_p VDDA VDDA sg13_hv_pmos w=8u l=4u   ; 0.35 V overdrive, 1.3 V left for the tail at 3.0 V
XMtail_p tail_p bias_p VDDA VDDA sg13_hv_pmos w=8u l=4u ; one IB, long for matching
XMtail_n tail_n bias_p VDDA VDDA sg13_hv_pmos w=8u l=4u ; same as XMtail_p

* sense VP and VN against VCM
* Wide pairs near weak inversion give the loop gain (gm/I about 18), and the
* sums of the two pairs cancel the differential signal.
XMsense_p fold_gate VP tail_p tail_p sg13_hv_pmos w=24u l=1u ; wide, near weak inversion for loop gain
XMref_p sink_gate VCM tail_p tail_p sg13_hv_pmos w=24u l=1u ; same as XMsense_p
XMsense_n fold_gate VN tail_n tail_n sg13_hv_pmos w=24u l=1u ; same as XMsense_p
XMref_n sink_gate VCM tail_n tail_n sg13_hv_pmos w=24u l=1u ; same as XMsense_p

* sink 1.5 times the VCM-side sum
XMsink_diode sink_gate sink_gate VSS VSS sg13_hv_nmos w=8u l=6u ng=2    ; 0.27 V overdrive, pole near 7 MHz
XMsink_p sink_drain_p sink_gate VSS VSS sg13_hv_nmos w=12u l=6u ng=3    ; 6 uA, 72 um2 for the P to N offset
XMsink_n sink_drain_n sink_gate VSS VSS sg13_hv_nmos w=12u l=6u ng=3 ; same as XMsink_p
XMcascode_p VP cascode_gate sink_drain_p VSS sg13_hv_nmos w=12u l=1u    ; saturated with the node at 0.70 V
XMcascode_n VN cascode_gate sink_drain_n VSS sg13_hv_nmos w=12u l=1u ; same as XMcascode_p

* bias the sink cascodes from a quarter of IB
* The long diode puts the gate about 0.35 V above the cascode source, which
* tracks IB, so the sinks stay saturated from 2 to 4 uA.
XMcascode_feed cascode_gate bias_p VDDA VDDA sg13_hv_pmos w=2u l=4u ; a quarter of IB
XMcascode_diode cascode_gate cascode_gate VSS VSS sg13_hv_nmos w=1u l=12u ; long, sets the cascode gate about 0.35 V up

* source 1.5 times the sensed sum, folded up
XMfold_diode fold_gate fold_gate VSS VSS sg13_hv_nmos w=4u l=2u               ; small and fast, its offset is common to VP and VN
XMfold source_gate fold_gate VSS VSS sg13_hv_nmos w=4u l=2u ; 1:1 copy of XMfold_diode
XMsource_diode source_gate source_gate VDDA VDDA sg13_hv_pmos w=4u l=4u ng=2  ; 0.5 V overdrive keeps the two sources matched
XMsource_p VP source_gate VDDA VDDA sg13_hv_pmos w=6u l=4u ng=3 ; 1.5 times the sensed sum, long for P to N match
XMsource_n VN source_gate VDDA VDDA sg13_hv_pmos w=6u l=4u ng=3 ; same as XMsource_p

.ends gc_cmfb
