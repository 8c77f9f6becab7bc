* each op-amp's output stage on a pin of its own, joined in tbq_filter or through the stability probes
.subckt tbq_core VDDA VSSA VCCD INP INN HPP HPN BPP BPN LPP LPN VTUNE VB IREF BIAS_EN RUN DAMP
+ DRIVE_HPP DRIVE_HPN DRIVE_BPP DRIVE_BPN DRIVE_LPP DRIVE_LPN
xshift_bias BIAS_EN bias_on bias_off VCCD VDDA VSSA tbq_lvlshift
xshift_run RUN run_on run_off VCCD VDDA VSSA tbq_lvlshift
xshift_damp DAMP damp_on damp_off VCCD VDDA VSSA tbq_lvlshift
xbias IREF VTUNE VB vtune_i vb_i vbp vbpc vbn vcm bias_on bias_off VDDA VSSA tbq_bias
xsummer INP INN BPP BPN LPP LPN HPP HPN DRIVE_HPP DRIVE_HPN vtune_i vb_i vcm vbp vbpc vbn bias_on bias_off damp_off VDDA VSSA tbq_summer
xband HPP HPN BPP BPN DRIVE_BPP DRIVE_BPN vtune_i vb_i vcm vbp vbpc vbn bias_on bias_off run_off VDDA VSSA tbq_integrator
xlow BPP BPN LPP LPN DRIVE_LPP DRIVE_LPN vtune_i vb_i vcm vbp vbpc vbn bias_on bias_off run_off VDDA VSSA tbq_integrator
.ends tbq_core
