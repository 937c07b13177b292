* gc_ota translinear transconductor
.subckt gc_ota VDDA VSS EN INP INN OUTP OUTN IX IB IY VCASN VCASP GP1 GP2 GN1 GN2

* invert enable
XMenable_p enable_n EN VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMenable_n enable_n EN VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches

* open bias pins and clamp gates when disabled
* The pin switches are series PMOS so that the bias and DAC currents stop
* too, and the IY switch is PMOS because the pin sits near 2 V.
XMswitch_ib IB enable_n bias_p VDDA sg13_hv_pmos w=4u l=0.5u ; short, wide enough for a small drop in series with the pin
XMswitch_ix IX enable_n ix_gate VDDA sg13_hv_pmos w=4u l=0.5u ; short, wide enough for a small drop in series with the pin
XMswitch_iy IY enable_n vref VDDA sg13_hv_pmos w=4u l=0.5u ; short, wide enough for a small drop in series with the pin
XMclamp_bias bias_p EN VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMclamp_ix ix_gate EN VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMclamp_gp1 GP1 EN VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMclamp_gp2 GP2 EN VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; minimum size, it only switches
XMclamp_vref vref enable_n VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches
XMclamp_fold fold_gate enable_n VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches
XMclamp_gn1 GN1 enable_n VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches
XMclamp_gn2 GN2 enable_n VSS VSS sg13_hv_nmos w=1u l=0.5u ; minimum size, it only switches

* tail and fold bias
XMbias bias_p bias_p VDDA VDDA sg13_hv_pmos w=32u l=6u ng=2 ; 8 uA, 6 um long: tail and fold errors land on I_X about three times
XMtail tail bias_p VDDA VDDA sg13_hv_pmos w=256u l=6u ng=16 ; 64 uA, eight copies of XMbias
XMfold_feed fold_gate bias_p VDDA VDDA sg13_hv_pmos w=32u l=6u ng=2 ; 8 uA, copy of XMbias
XMfold_diode fold_gate fold_gate VSS VSS sg13_hv_nmos w=6u l=6u ; 0.4 V overdrive for noise, 6 um long for matching
XMfold1 cell1 fold_gate VSS VSS sg13_hv_nmos w=24u l=6u ng=4 ; 32 uA, four fingers share drains at the cell node
XMfold2 cell2 fold_gate VSS VSS sg13_hv_nmos w=24u l=6u ng=4 ; same as XMfold1

* input pair
XMin1 cell1 INN tail tail sg13_hv_pmos w=8u l=1u m=2 ; 0.33 V overdrive at 32 uA, same density as the reference
XMin2 cell2 INP tail tail sg13_hv_pmos w=8u l=1u m=2 ; same as XMin1

* I_X mirror
XMix ix_gate ix_gate VDDA VDDA sg13_hv_pmos w=6.5u l=3u ng=2 ; 0.5 V overdrive holds the pin 1 V off both rails
XMix1 cell1 ix_gate VDDA VDDA sg13_hv_pmos w=9.75u l=3u ng=3 ; 1.5 I_X keeps the signal within the squarer's range at n = 1
XMix2 cell2 ix_gate VDDA VDDA sg13_hv_pmos w=9.75u l=3u ng=3 ; same as XMix1

* reference for the squarers
XMref_top vref vref vref_mid VSS sg13_hv_nmos w=2.6u l=1.5u ; sized like squarer devices a and c
XMref_bottom vref_mid vref_mid VSS VSS sg13_hv_nmos w=2.6u l=1.5u ; same as XMref_top, the squarer size

* squarer on side 1
* Device b sits on the cell node, so its body effect shifts the square law
* by an offset that grows with temperature. Its narrower width cancels that
* offset and sets the temperature slope of gm: 0.04 um of W_b tilts gm by
* about 0.8% over -40 to 125 C. The cascode k holds the drain of c near the
* cell node, so c copies a at any VDDA.
XMsquare_a1 cell1 cell1 VSS VSS sg13_hv_nmos w=2.6u l=1.5u ; short for the node pole, keeps V_REF near 2.2 V
XMsquare_b1 GP1 vref cell1 VSS sg13_hv_nmos w=1.41u l=1.5u ; 0.54 of a, gm within 2.5% from -40 to 125 C
XMsquare_c1 square_drain1 cell1 VSS VSS sg13_hv_nmos w=2.6u l=1.5u ; copy of square_a1, the squarer size
XMsquare_k1 GP1 vref square_drain1 VSS sg13_hv_nmos w=2.6u l=0.5u ; short, keeps its pole far above 2 MHz

* squarer on side 2
XMsquare_a2 cell2 cell2 VSS VSS sg13_hv_nmos w=2.6u l=1.5u ; same as XMsquare_a1
XMsquare_b2 GP2 vref cell2 VSS sg13_hv_nmos w=1.41u l=1.5u ; same as XMsquare_b1
XMsquare_c2 square_drain2 cell2 VSS VSS sg13_hv_nmos w=2.6u l=1.5u ; same as XMsquare_c1
XMsquare_k2 GP2 vref square_drain2 VSS sg13_hv_nmos w=2.6u l=0.5u ; same as XMsquare_k1

* I1 and I2 diodes
* The diode gate is taken at the cascode drain, so the mirror device sees the
* same drain voltage as its copies in the output legs.
XMp1_diode p1_drain GP1 VDDA VDDA sg13_hv_pmos w=4.2u l=1.1u ; 0.6 V overdrive at 20 uA, 4.6 um2 against flicker noise
XMp1_cascode GP1 VCASP p1_drain VDDA sg13_hv_pmos w=18u l=1u ; wide for a small saturation voltage, 1 um for r_out
XMp2_diode p2_drain GP2 VDDA VDDA sg13_hv_pmos w=4.2u l=1.1u ; same as XMp1_diode
XMp2_cascode GP2 VCASP p2_drain VDDA sg13_hv_pmos w=18u l=1u ; same as XMp1_cascode

* PMOS output legs, n = 1
* The gain is taken in the wide input pair rather than in the mirrors, so the
* squarer and I1 diode noise reach the outputs without a mirror gain.
XMp1_out p1_out_drain GP1 VDDA VDDA sg13_hv_pmos w=4.2u l=1.1u ; n = 1 copy of XMp1_diode
XMp1_out_cascode OUTP VCASP p1_out_drain VDDA sg13_hv_pmos w=18u l=1u ; same as XMp1_cascode
XMp2_out p2_out_drain GP2 VDDA VDDA sg13_hv_pmos w=4.2u l=1.1u ; same as XMp1_out
XMp2_out_cascode OUTN VCASP p2_out_drain VDDA sg13_hv_pmos w=18u l=1u ; same as XMp1_cascode

* feeds of the NMOS diodes, n = 1
XMp1_feed p1_feed_drain GP1 VDDA VDDA sg13_hv_pmos w=4.2u l=1.1u ; n = 1 copy of XMp1_diode into the NMOS diode
XMp1_feed_cascode GN1 VCASP p1_feed_drain VDDA sg13_hv_pmos w=18u l=1u ; same as XMp1_cascode
XMp2_feed p2_feed_drain GP2 VDDA VDDA sg13_hv_pmos w=4.2u l=1.1u ; same as XMp1_feed
XMp2_feed_cascode GN2 VCASP p2_feed_drain VDDA sg13_hv_pmos w=18u l=1u ; same as XMp1_cascode

* NMOS diodes carrying n I1 and n I2
XMn1_cascode GN1 VCASN n1_drain VSS sg13_hv_nmos w=67.5u l=1.5u ; low overdrive and long for gm r_out at 0.7 V
XMn1_diode n1_drain GN1 VSS VSS sg13_hv_nmos w=20u l=1.5u ; 0.2 V overdrive, output reaches 0.7 V
XMn2_cascode GN2 VCASN n2_drain VSS sg13_hv_nmos w=67.5u l=1.5u ; same as XMn1_cascode
XMn2_diode n2_drain GN2 VSS VSS sg13_hv_nmos w=20u l=1.5u ; same as XMn1_diode

* NMOS output legs
XMn1_out_cascode OUTN VCASN n1_out_drain VSS sg13_hv_nmos w=67.5u l=1.5u ; same as XMn1_cascode
XMn1_out n1_out_drain GN1 VSS VSS sg13_hv_nmos w=20u l=1.5u ; 1:1 copy of XMn1_diode
XMn2_out_cascode OUTP VCASN n2_out_drain VSS sg13_hv_nmos w=67.5u l=1.5u ; same as XMn1_cascode
XMn2_out n2_out_drain GN2 VSS VSS sg13_hv_nmos w=20u l=1.5u ; 1:1 copy of XMn2_diode

.ends gc_ota
