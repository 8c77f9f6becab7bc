* a resistor pair V1 to X and V2 to Y only while X and Y sit on one virtual ground
.subckt tbq_czarnul V1 V2 X Y VTUNE VB VSSA
* w 10 l 14 gives VTUNE - VB near 0.4 V at tt against 50 pF, 140 um2 for beta matching
xm1 V1 VTUNE X VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=14 ad=5.8 as=5.8 pd=21.16 ps=21.16
xm2 V1 VB Y VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=14 ad=5.8 as=5.8 pd=21.16 ps=21.16
xm3 V2 VB X VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=14 ad=5.8 as=5.8 pd=21.16 ps=21.16
xm4 V2 VTUNE Y VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=14 ad=5.8 as=5.8 pd=21.16 ps=21.16
.ends tbq_czarnul
