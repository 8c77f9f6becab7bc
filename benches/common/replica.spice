* replicas on the filter's own gate nets, for the ideal biquad figures and the triode margin
vreplica_v1 replica_v1 0 0.61
vreplica_v2 replica_v2 0 0.59
vreplica_x replica_x 0 0.6
vreplica_y replica_y 0 0.6
xreplica_unit replica_v1 replica_v2 replica_x replica_y xdut.xcore.vtune_i xdut.xcore.vb_i 0 tbq_czarnul
vdamping_v1 damping_v1 0 0.61
vdamping_v2 damping_v2 0 0.59
vdamping_x damping_x 0 0.6
vdamping_y damping_y 0 0.6
xreplica_damping damping_v1 damping_v2 damping_x damping_y xdut.xcore.vtune_i xdut.xcore.vb_i 0 tbq_damping
* an unpowered integrator of the netlist simulated, extracted where it is drawn, outputs driven in antiphase,
* so each virtual ground's current gives its capacitor less the crossed coupling, the C that the filter integrates on
vreplica_outp replica_outp 0 dc 0 ac 1
vreplica_outn replica_outn 0 dc 0 ac 1 180
xreplica_integrator 0 0 replica_outp replica_outn replica_outp replica_outn 0 0 0 0 0 0 0 0 0 0 0 tbq_integrator
vreplica_vgn xreplica_integrator.vgn 0 0
vreplica_vgp xreplica_integrator.vgp 0 0
* threshold at the body bias of the highest cell terminal
.param vhigh=0.85
vthreshold_s threshold_s 0 {vhigh}
vthreshold_d threshold_d 0 {vhigh+0.01}
xthreshold threshold_d xdut.xcore.vb_i threshold_s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=14 ad=5.8 as=5.8 pd=21.16 ps=21.16
