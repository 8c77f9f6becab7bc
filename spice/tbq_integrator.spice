* the output stage stays on DRIVEP and DRIVEN, apart from the plates and cmfb sense on OUTP and OUTN,
* so a probe where the parent joins them opens both of the op-amp's loops
.subckt tbq_integrator INP INN OUTP OUTN DRIVEP DRIVEN VTUNE_I VB_I VCM VBP VBPC VBN EN EN_B RESET VDDA VSSA
xopamp vgp vgn DRIVEP DRIVEN OUTP OUTN VCM VBP VBPC VBN EN EN_B VDDA VSSA tbq_opamp
xcell INP INN vgn vgp VTUNE_I VB_I VSSA tbq_czarnul
xcap vgn OUTP vgp OUTN tbq_cint

* capacitor shorts, closed while RESET is high
* on a pin of their own, so the op-amp starts as a follower and the capacitors open at VCM
* w 2 l 0.5 is 1.35 kohm at tt and 2.0 kohm at ss_hot with its channel at 0.6 V, so 20 pF empties in well under 1 us
xsp vgn RESET OUTP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xsn vgp RESET OUTN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
.ends tbq_integrator
