.subckt tbq_opamp_summer INP INN OUTP OUTN SENSEP SENSEN VCM VBP VBPC VBN EN EN_B VDDA VSSA
* tail
* w 160 at the 2 uA/um of the vbp unit, 320 uA
xtail tail_mid bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=16 ad=46.4 as=52.2 pd=169.28 ps=190.44
xtail_cascode tail bias_pc tail_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=16 ad=46.4 as=52.2 pd=169.28 ps=190.44

* input pair
* w 3200 l 1.5, 4800 um2 a side in moderate inversion, since this pair sets most of the low-pass offset
xinput_p first_p INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=3200 l=1.5 nf=160 ad=928 as=939.6 pd=3292.8 ps=3333.96
xinput_n first_n INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=3200 l=1.5 nf=160 ad=928 as=939.6 pd=3292.8 ps=3333.96

* first stage loads
* fixed share from vbn, 120 uA, l 8 keeps it in strong inversion for offset
* cmfb share of 40 uA at low density, w 288 l 6 (1728 um2 for matching), so cmfb sits under the sense gates
* by one pmos threshold at 0.3 V, a 1:1 mirror from its diode for the cm loop's static gain
xload_fixed_p first_p bias_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=144 l=8 nf=24 ad=41.76 as=45.24 pd=157.92 ps=171.08
xload_cmfb_p first_p cmfb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=288 l=6 nf=24 ad=83.52 as=90.48 pd=301.92 ps=327.08
xload_fixed_n first_n bias_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=144 l=8 nf=24 ad=41.76 as=45.24 pd=157.92 ps=171.08
xload_cmfb_n first_n cmfb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=288 l=6 nf=24 ad=83.52 as=90.48 pd=301.92 ps=327.08

* second stage
* sources at 2 uA/um, 800 uA a side, raise the second pole against the input pair's pole.
* drivers w 1200 for gm/id, since the cells' load sets the second stage's gain
xdriver_p OUTP first_p VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1200 l=1.5 nf=60 ad=348 as=359.6 pd=1234.8 ps=1275.96
xsource_p source_mid_p bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=40 ad=116 as=121.8 pd=423.2 ps=444.36
xsource_cascode_p OUTP bias_pc source_mid_p VDDA sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=116 as=121.8 pd=423.2 ps=444.36
xdriver_n OUTN first_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1200 l=1.5 nf=60 ad=348 as=359.6 pd=1234.8 ps=1275.96
xsource_n source_mid_n bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=40 ad=116 as=121.8 pd=423.2 ps=444.36
xsource_cascode_n OUTN bias_pc source_mid_n VDDA sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=116 as=121.8 pd=423.2 ps=444.36

* miller compensation
* two 25.5 um mim squares a side, 2.6 pF
* res_high_po w 1.41 l 35.7, about 8.5 kohm, puts the zero near the loop crossover, where it
* offsets the pole of the input pair's gate capacitance against the summer's cells
xnull_p first_p zero_p VSSA sky130_fd_pr__res_high_po w=1.41 l=35.7
xmiller_p_1 zero_p OUTP sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
xmiller_p_2 zero_p OUTP sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
xnull_n first_n zero_n VSSA sky130_fd_pr__res_high_po w=1.41 l=35.7
xmiller_n_1 zero_n OUTN sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
xmiller_n_2 zero_n OUTN sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5

* common mode feedback
* pmos differential-difference pairs at 40 uA a side
* w 15 l 2 sense devices, overdrive near 0.45 V, stay linear over vcm +- 0.3 V at full swing
* and leave the cmfb tail cascode in saturation at ss_hot
xcm_tail_p cm_tail_mid_p bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
xcm_tail_cascode_p cm_tail_p bias_pc cm_tail_mid_p VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
xcm_sense_p cmfb SENSEP cm_tail_p cm_tail_p sky130_fd_pr__pfet_g5v0d10v5 w=15 l=2 nf=2 ad=4.35 as=8.7 pd=16.16 ps=32.32
xcm_reference_p cm_return VCM cm_tail_p cm_tail_p sky130_fd_pr__pfet_g5v0d10v5 w=15 l=2 nf=2 ad=4.35 as=8.7 pd=16.16 ps=32.32
xcm_tail_n cm_tail_mid_n bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
xcm_tail_cascode_n cm_tail_n bias_pc cm_tail_mid_n VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
xcm_sense_n cmfb SENSEN cm_tail_n cm_tail_n sky130_fd_pr__pfet_g5v0d10v5 w=15 l=2 nf=2 ad=4.35 as=8.7 pd=16.16 ps=32.32
xcm_reference_n cm_return VCM cm_tail_n cm_tail_n sky130_fd_pr__pfet_g5v0d10v5 w=15 l=2 nf=2 ad=4.35 as=8.7 pd=16.16 ps=32.32
* diodes as the cmfb loads
xcm_diode cmfb cmfb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=288 l=6 nf=24 ad=83.52 as=90.48 pd=301.92 ps=327.08
xcm_return cm_return cm_return VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=288 l=6 nf=24 ad=83.52 as=90.48 pd=301.92 ps=327.08

* power down
* w 2 clamps hold the outputs at VSSA, the w 1 pull-offs only hold gates
xclamp_p OUTP EN_B VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xclamp_n OUTN EN_B VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xoff_first_p first_p EN_B VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
xoff_first_n first_n EN_B VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
xoff_cmfb cmfb EN_B VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
xoff_bias_p bias_p EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
* cascode gates held at VSSA, so that vbpc starts below vbp at enable. held at VDDA,
* vbpc lagged, cut off the bias cell's vbp diode and let every output slam to vdda
xoff_bias_pc bias_pc EN_B VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
* local bias copies, opened when disabled so the shared lines stay with the bias cell
* gates only, so the switches carry no dc current
* transmission gates, since vbpc sits near one pmos threshold at ss_cold
xpass_bias_p bias_p EN_B VBP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xpass_bias_p_n bias_p EN VBP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xpass_bias_pc bias_pc EN_B VBPC VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xpass_bias_pc_n bias_pc EN VBPC VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
* w 0.42 l 8 with the loads' gate capacitance ramps the first-stage loads over about 1 us,
* so the first stage starts high and the outputs start low, but only while the tail starts
* with the loads. an output that reaches vdda cuts off the input pair, and the op-amp
* latches until the cells pull its inputs down
xpass_bias_n bias_n EN VBN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.2436 as=0.2436 pd=2 ps=2
xoff_bias_n bias_n EN_B VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16

* wire load estimates
* first stage outputs, the pair's 160 fingers and the driver gates, about 3000 um of met1 and met2
cwfp first_p VSSA 300f
cwfn first_n VSSA 300f
* outputs and tail
cwop OUTP VSSA 60f
cwon OUTN VSSA 60f
cwt tail VSSA 100f
.ends tbq_opamp_summer
