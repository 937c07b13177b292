* gc_outpair second output legs
.subckt gc_outpair VDDA VSS GP1 GP2 GN1 GN2 VCASN VCASP OUTP OUTN

* PMOS legs, copies of the core legs
XMp1_out p1_out_drain GP1 VDDA VDDA sg13_hv_pmos w=4.2u l=1.1u ; same as the matching leg in gc_ota
XMp1_out_cascode OUTP VCASP p1_out_drain VDDA sg13_hv_pmos w=18u l=1u ; same as the matching leg in gc_ota
XMp2_out p2_out_drain GP2 VDDA VDDA sg13_hv_pmos w=4.2u l=1.1u ; same as the matching leg in gc_ota
XMp2_out_cascode OUTN VCASP p2_out_drain VDDA sg13_hv_pmos w=18u l=1u ; same as the matching leg in gc_ota

* NMOS legs on the core diodes
XMn1_out_cascode OUTN VCASN n1_out_drain VSS sg13_hv_nmos w=67.5u l=1.5u ; same as the matching leg in gc_ota
XMn1_out n1_out_drain GN1 VSS VSS sg13_hv_nmos w=20u l=1.5u ; same as the matching leg in gc_ota
XMn2_out_cascode OUTP VCASN n2_out_drain VSS sg13_hv_nmos w=67.5u l=1.5u ; same as the matching leg in gc_ota
XMn2_out n2_out_drain GN2 VSS VSS sg13_hv_nmos w=20u l=1.5u ; same as the matching leg in gc_ota

.ends gc_outpair
