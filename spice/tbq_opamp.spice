.subckt tbq_opamp INP INN OUTP OUTN SENSEP SENSEN VCM VBP VBPC VBN EN EN_B VDDA VSSA
* tail
* w 100 at the 2 uA/um of the vbp unit, 200 uA
xtail tail_mid bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=29 as=34.8 pd=105.8 ps=126.96
xtail_cascode tail bias_pc tail_mid VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=34.8 pd=105.8 ps=126.96

* input pair
* w 540 l 3, 1620 um2 a side for sigma(Vos) near 0.4 mV, in moderate inversion for bandwidth
xinput_p first_p INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=540 l=3 nf=36 ad=156.6 as=165.3 pd=560.88 ps=592.04
xinput_n first_n INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=540 l=3 nf=36 ad=156.6 as=165.3 pd=560.88 ps=592.04

* first stage loads
* fixed share at the vbn unit density, 60 uA, l 8 keeps it in strong inversion for offset
xload_fixed_p first_p bias_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=72 l=8 nf=12 ad=20.88 as=24.36 pd=78.96 ps=92.12
* cmfb share of 40 uA at low density, w 96 l 4 (384 um2 for matching), so the cmfb gate sits at 0.89 to 1.04 V
xload_cmfb_p first_p cmfb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=96 l=4 nf=8 ad=27.84 as=34.8 pd=100.64 ps=125.8
xload_fixed_n first_n bias_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=72 l=8 nf=12 ad=20.88 as=24.36 pd=78.96 ps=92.12
xload_cmfb_n first_n cmfb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=96 l=4 nf=8 ad=27.84 as=34.8 pd=100.64 ps=125.8

* second stage
* sources at 2 uA/um, 480 uA a side
* drivers at l 1, since at l 2 their gate area with the damping chains' load on the outputs
* put the second pole near the crossover
xdriver_p OUTP first_p VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=336 l=1 nf=28 ad=97.44 as=104.4 pd=352.24 ps=377.4
xsource_p source_mid_p bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=24 ad=69.6 as=75.4 pd=253.92 ps=275.08
xsource_cascode_p OUTP bias_pc source_mid_p VDDA sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=24 ad=69.6 as=75.4 pd=253.92 ps=275.08
xdriver_n OUTN first_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=336 l=1 nf=28 ad=97.44 as=104.4 pd=352.24 ps=377.4
xsource_n source_mid_n bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=24 ad=69.6 as=75.4 pd=253.92 ps=275.08
xsource_cascode_n OUTN bias_pc source_mid_n VDDA sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=24 ad=69.6 as=75.4 pd=253.92 ps=275.08

* miller compensation
* four 23 um squares of mim a side, 4.29 pF, repeated since the generator draws 30 um at most
xmiller_p_1 zero_p OUTP sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xmiller_p_2 zero_p OUTP sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xmiller_p_3 zero_p OUTP sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xmiller_p_4 zero_p OUTP sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xmiller_n_1 zero_n OUTN sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xmiller_n_2 zero_n OUTN sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xmiller_n_3 zero_n OUTN sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xmiller_n_4 zero_n OUTN sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* nulling resistors in triode, 1.2 kohm at tt, track 1/gm of the drivers rather than the poly sheet
xnull_p first_p zero_gate zero_p VSSA sky130_fd_pr__nfet_g5v0d10v5 w=64 l=2 nf=4 ad=18.56 as=27.84 pd=66.32 ps=99.48
xnull_n first_n zero_gate zero_n VSSA sky130_fd_pr__nfet_g5v0d10v5 w=64 l=2 nf=4 ad=18.56 as=27.84 pd=66.32 ps=99.48
* zero gate, 10 uA at the vbp unit density
xzero_source zero_gate bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=2.9 as=2.9 pd=11.16 ps=11.16
* w 8 l 2 sets the nulling devices' overdrive, with their body effect since both sources sit at the drivers' vgs
xzero_top zero_gate zero_gate zero_mid VSSA sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
* the drivers' density, 1.5 uA/um at l 1, so zero_mid copies their vgs
xzero_replica zero_mid zero_mid VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=6.6 l=1 ad=3.828 as=3.828 pd=14.36 ps=14.36

* common mode feedback
* pmos pairs at 40 uA, l 2 keeps each pair linear over vcm +- 0.3 V
xcm_tail_p cm_tail_mid_p bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
xcm_tail_cascode_p cm_tail_p bias_pc cm_tail_mid_p VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
xcm_sense_p cmfb SENSEP cm_tail_p cm_tail_p sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
xcm_reference_p cm_return VCM cm_tail_p cm_tail_p sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
xcm_tail_n cm_tail_mid_n bias_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
xcm_tail_cascode_n cm_tail_n bias_pc cm_tail_mid_n VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
xcm_sense_n cmfb SENSEN cm_tail_n cm_tail_n sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
xcm_reference_n cm_return VCM cm_tail_n cm_tail_n sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
* diode and return as the cmfb loads, so the sense drains sit lower than the least sense gate plus |vtp|
xcm_diode cmfb cmfb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=96 l=4 nf=8 ad=27.84 as=34.8 pd=100.64 ps=125.8
xcm_return cm_return cm_return VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=96 l=4 nf=8 ad=27.84 as=34.8 pd=100.64 ps=125.8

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
.ends tbq_opamp
