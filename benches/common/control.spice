.subckt tbq_bench_control CLK PD RST_N BIAS_EN RUN READY DAMP VCCD VSS
* one threshold at vccd/2, since an unknown between two levels gives icarus two clock edges
ainput [%vd(CLK VSS) %vd(RST_N VSS) %vd(PD VSS)] [clock_digital reset_digital down_digital] control_input
.model control_input adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=1n fall_delay=1n

* icarus takes the inputs, then the outputs, each in the module's port order
alogic [clock_digital reset_digital down_digital] [bias_digital run_digital ready_digital damp_digital] control_logic
.model control_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tonebiquad_ctrl.vvp"]

* levels from the vccd param, which follows the corner
aoutput [bias_digital run_digital ready_digital damp_digital] [%vd(bias_drive VSS) %vd(run_drive VSS) %vd(ready_drive VSS) %vd(damp_drive VSS)] control_output
.model control_output dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=300p t_fall=300p

* standard cell output drive
rbias bias_drive BIAS_EN 1k
rrun run_drive RUN 1k
rready ready_drive READY 1k
rdamp damp_drive DAMP 1k
.ends
