* the band-pass input is crossed, since the damping term enters with the opposite sign
* every cell is doubled, which halves the input network's impedance against the input pair's gate capacitance
.subckt tbq_summer INP INN BPP BPN LPP LPN OUTP OUTN DRIVEP DRIVEN VTUNE_I VB_I VCM VBP VBPC VBN EN EN_B VDDA VSSA
xopamp vgp vgn DRIVEP DRIVEN OUTP OUTN VCM VBP VBPC VBN EN EN_B VDDA VSSA tbq_opamp_summer
* g3 input
xg3a INP INN vgn vgp VTUNE_I VB_I VSSA tbq_czarnul
xg3b INP INN vgn vgp VTUNE_I VB_I VSSA tbq_czarnul
* one damping cell adds G/9.69, 5 %, which centres the burst gain of the function bench at 10
xg3c INP INN vgn vgp VTUNE_I VB_I VSSA tbq_damping
* g4 damping, crossed
xg4a BPN BPP vgn vgp VTUNE_I VB_I VSSA tbq_damping
xg4b BPN BPP vgn vgp VTUNE_I VB_I VSSA tbq_damping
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
