.subckt tbq_bias IREF VTUNE VB VTUNE_I VB_I VBP VBPC VBN VCM EN EN_B VDDA VSSA
* reference input
* w 6 l 0.5 switch opens the reference path in power-down, small beside the diode's drop
* vbn unit density: nfet w=6 l=8 per finger at 5 uA (0.83 uA per um)
xref_switch IREF EN VBN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.48 as=3.48 pd=13.16 ps=13.16
xref_diode VBN VBN VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=3.48 as=3.48 pd=13.16 ps=13.16

* pmos mirror gate
* the nfet sink takes sixteen vbn units, 80 uA, into four pmos diode units and their cascodes
* vbp unit density: pfet w=10 l=1 per finger at 20 uA (2 uA per um), cascode w=10 l=0.5 on vbpc
* four units, since the diode's threshold error moves every tail against the nmos loads
* and the cmfb must absorb that, which spread the output common mode by 14 mV sigma with one unit
xbp_sink VBP VBN VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=96 l=8 nf=16 ad=27.84 as=31.32 pd=105.28 ps=118.44
xbp_cascode VBP VBPC bp_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=17.4 pd=42.32 ps=63.48
xbp_diode bp_mid VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=11.6 as=17.4 pd=42.32 ps=63.48

* pmos cascode gate
* w 4 l 4 diode at 10 uA runs at a larger vsg than the mirror unit, the cascode gate's headroom
xbpc_sink VBPC VBN VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=12 l=8 nf=2 ad=3.48 as=6.96 pd=13.16 ps=26.32
xbpc_diode VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16

* common mode reference
* 7 of 25 equal units of vb_i, so vcm follows neither iref nor the poly sheet
* w 0.35 l 80 units of about 80 kohm draw 1 uA from vb_i, which the tune bench sees in the triode margin
xcm_divider1 VB_I cm_tap1 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider2 cm_tap1 cm_tap2 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider3 cm_tap2 cm_tap3 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider4 cm_tap3 cm_tap4 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider5 cm_tap4 cm_tap5 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider6 cm_tap5 cm_tap6 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider7 cm_tap6 cm_tap7 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider8 cm_tap7 cm_tap8 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider9 cm_tap8 cm_tap9 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider10 cm_tap9 cm_tap10 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider11 cm_tap10 cm_tap11 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider12 cm_tap11 cm_tap12 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider13 cm_tap12 cm_tap13 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider14 cm_tap13 cm_tap14 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider15 cm_tap14 cm_tap15 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider16 cm_tap15 cm_tap16 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider17 cm_tap16 cm_tap17 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider18 cm_tap17 VCM VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider19 VCM cm_tap18 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider20 cm_tap18 cm_tap19 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider21 cm_tap19 cm_tap20 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider22 cm_tap20 cm_tap21 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider23 cm_tap21 cm_tap22 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider24 cm_tap22 cm_tap23 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xcm_divider25 cm_tap23 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=80

* power down
* w 1 pull-offs only hold gates
xoff_vbn VBN EN_B VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
xoff_vcm VCM EN_B VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
xoff_vbp VBP EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
xoff_vbpc VBPC EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16

* cell gate switches
* w 10 pmos passes 2.9 V at 3.0 V with under 1 kohm, into a few pF of cell gates
xpass_tune VTUNE_I EN_B VTUNE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5.8 as=5.8 pd=21.16 ps=21.16
xpass_bias VB_I EN_B VB VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5.8 as=5.8 pd=21.16 ps=21.16
xoff_tune VTUNE_I EN_B VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
xoff_bias VB_I EN_B VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
.ends
