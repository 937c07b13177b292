* gc_comp StrongARM comparator
.subckt gc_comp VDDA VSS EN CLK INP INN OUT

* strobe gating
xmpg1 go_n CLK VDDA VDDA sg13_hv_pmos w=1u l=0.4u ; small gate
xmpg2 go_n EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u ; small gate
xmng1 go_n CLK gate_mid VSS sg13_hv_nmos w=2u l=0.45u ; drives the tail and reset gates
xmng2 gate_mid EN VSS VSS sg13_hv_nmos w=2u l=0.45u ; drives the tail and reset gates

* tail and input pair
xmp0 tail go_n VDDA VDDA sg13_hv_pmos w=3u l=1u ; modest current keeps the pair near weak inversion, 5 ns at ss -40 C
* The pair's wells sit on VDDA, not on the tail: a well on the tail is a large junction on a
* node that only the clamp below defines while disabled, and with it the filter's frozen-code
* operating point at -40 C and 3.6 V failed in some mismatch samples. A pair twice as wide
* brought that failure back, so the pair is longer, not wider.
xmp1 xp INP tail VDDA sg13_hv_pmos w=96u l=1.5u ng=16 ; 144 um2 each, near weak inversion for gain before the latch, long against the kit's length draw
xmp2 xn INN tail VDDA sg13_hv_pmos w=96u l=1.5u ng=16 ; same as xmp1

* hold the tail at VSS while disabled
* A floating tail left the whole circuit's operating point without a solution at ss, -40 C.
xmen_p en_n EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u ; small gate
xmen_n en_n EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; small gate
xmtail_clamp tail en_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; off in operation, its leakage is below the tail's

* regenerative latch
xmp3 outp outn xp VDDA sg13_hv_pmos w=12u l=1u ng=2 ; 12 um2, its offset is divided by the pair gain
xmp4 outn outp xn VDDA sg13_hv_pmos w=12u l=1u ng=2 ; same as xmp3
xmn5 outp outn VSS VSS sg13_hv_nmos w=8u l=1u ng=2 ; 8 um2, its offset is divided by the pair gain
xmn6 outn outp VSS VSS sg13_hv_nmos w=8u l=1u ng=2 ; same as xmn5

* reset while the strobe is low
xmr1 xp go_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; clears in a few ns
xmr2 xn go_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; clears in a few ns
xmr3 outp go_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; clears in a few ns
xmr4 outn go_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; clears in a few ns

* equal loads on both outputs
xmp5 set_n outn VDDA VDDA sg13_hv_pmos w=1u l=0.4u ; matched load
xmn7 set_n outn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; matched load
xmp6 reset_n outp VDDA VDDA sg13_hv_pmos w=1u l=0.4u ; matched load
xmn8 reset_n outp VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; matched load

* NAND latch, cleared by EN low
xmp7 q set_n VDDA VDDA sg13_hv_pmos w=1u l=0.4u ; small gate
xmp8 q q_n VDDA VDDA sg13_hv_pmos w=1u l=0.4u ; small gate
xmn9 q set_n q_mid VSS sg13_hv_nmos w=1u l=0.45u ; small gate
xmn10 q_mid q_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; small gate
xmp9 q_n reset_n VDDA VDDA sg13_hv_pmos w=1u l=0.4u ; small gate
xmp10 q_n q VDDA VDDA sg13_hv_pmos w=1u l=0.4u ; small gate
xmp11 q_n EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u ; small gate
xmn11 q_n reset_n qn_mid1 VSS sg13_hv_nmos w=1.5u l=0.45u ; three in series
xmn12 qn_mid1 q qn_mid2 VSS sg13_hv_nmos w=1.5u l=0.45u ; three in series
xmn13 qn_mid2 EN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ; three in series

* output driver
xmp12 OUT q_n VDDA VDDA sg13_hv_pmos w=2u l=0.4u ; ns edges into about 50 fF
xmn14 OUT q_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; ns edges into about 50 fF

.ends gc_comp
