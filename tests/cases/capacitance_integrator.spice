* a made-up extracted integrator: vgn 2900 fF, vgp 2912 fF, OUTP 2350 fF, OUTN 2360 fF,
* vgn-VSSA 100 fF against vgp-VSSA 102 fF, crossed couplings 300 fF each
.subckt tbq_integrator INP INN OUTP OUTN VSSA
X0 vgn OUTP sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X1 vgp OUTN sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X2 VSSA vgn vgn VSSA sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=14
Cw0 vgn VSSA 100f
Cw1 VSSA vgp 1.02e-13
Cw2 vgn OUTP 1.5p
Cw3 OUTP vgn 0.5P
Cw4 OUTN vgp 2.01p
Cw5 vgn OUTN 0.3p
Cw6 vgp OUTP 300fF
Cw7 OUTP VSSA 50f
Cw8 OUTN VSSA 5e-14
Cw9 vgn vgp 0.5p
Cw10 vgn vgn 1f
Cw11 INP INN 7f
.ends tbq_integrator
