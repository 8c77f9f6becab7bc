* top plates AP and AN face the virtual grounds, bottom plates BP and BN the op-amp outputs
.subckt tbq_cint AP BP AN BN
* 40 units of 25 um square a side, 50.5 pF at 2 fF/um2
xcp1 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp2 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp3 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp4 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp5 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp6 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp7 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp8 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp9 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp10 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp11 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp12 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp13 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp14 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp15 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp16 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp17 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp18 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp19 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp20 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp21 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp22 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp23 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp24 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp25 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp26 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp27 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp28 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp29 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp30 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp31 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp32 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp33 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp34 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp35 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp36 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp37 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp38 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp39 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp40 AP BP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn1 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn2 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn3 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn4 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn5 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn6 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn7 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn8 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn9 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn10 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn11 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn12 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn13 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn14 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn15 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn16 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn17 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn18 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn19 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn20 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn21 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn22 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn23 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn24 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn25 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn26 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn27 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn28 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn29 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn30 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn31 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn32 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn33 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn34 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn35 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn36 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn37 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn38 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn39 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcn40 AN BN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends tbq_cint
