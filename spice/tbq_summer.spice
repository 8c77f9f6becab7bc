* the band-pass input is crossed, since the damping term enters with the opposite sign
* every cell is doubled, which halves the input network's impedance against the input pair's gate capacitance
.subckt tbq_summer INP INN BPP BPN LPP LPN OUTP OUTN DRIVEP DRIVEN VTUNE_I VB_I VCM VBP VBPC VBN EN EN_B DAMP_B VDDA VSSA
xopamp vgp vgn DRIVEP DRIVEN OUTP OUTN VCM VBP VBPC VBN EN EN_B VDDA VSSA tbq_opamp_summer
* g3 input
xg3a INP INN vgn vgp VTUNE_I VB_I VSSA tbq_czarnul
xg3b INP INN vgn vgp VTUNE_I VB_I VSSA tbq_czarnul
* one damping cell adds G/9.69, 5 %, which centres the burst gain of the function bench at 10
xg3c INP INN vgn vgp VTUNE_I VB_I VSSA tbq_damping
* g4 damping, crossed
xg4a BPN BPP vgn vgp VTUNE_I VB_I VSSA tbq_damping
xg4b BPN BPP vgn vgp VTUNE_I VB_I VSSA tbq_damping
* start damping, crossed like g4, two unit cells for Q near 0.9 while DAMP_B is low
xdamp_a BPN BPP vgn vgp damp_tune damp_bias VSSA tbq_czarnul
xdamp_b BPN BPP vgn vgp damp_tune damp_bias VSSA tbq_czarnul
* pfet passes, since the gate nets sit 2.2 to 2.9 V up
* wells on their sources: with them on VDDA the lone blocks' transients stalled in ngspice
xdamp_tune_pass damp_tune DAMP_B VTUNE_I VTUNE_I sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xdamp_bias_pass damp_bias DAMP_B VB_I VB_I sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
* w 0.42 l 8 pull-downs ramp the cells off over about 0.3 us, so their channel charge leaves both terminals alike
xdamp_tune_off damp_tune DAMP_B VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.2436 as=0.2436 pd=2 ps=2
xdamp_bias_off damp_bias DAMP_B VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.2436 as=0.2436 pd=2 ps=2
* g5 low-pass
xg5a LPP LPN vgn vgp VTUNE_I VB_I VSSA tbq_czarnul
xg5b LPP LPN vgn vgp VTUNE_I VB_I VSSA tbq_czarnul
* g6 feedback
xg6a OUTP OUTN vgn vgp VTUNE_I VB_I VSSA tbq_czarnul
xg6b OUTP OUTN vgn vgp VTUNE_I VB_I VSSA tbq_czarnul

* wire load estimates
* virtual ground, nine cells and the input pair's gate bus, about 1000 um of met2 at 0.1 fF/um
cwvp vgp VSSA 100f
cwvn vgn VSSA 100f
* output, runs to the first integrator and back to g6, about 1500 um of met2
cwop OUTP VSSA 150f
cwon OUTN VSSA 150f
.ends tbq_summer
