.subckt tbq_filter VDDA VSSA VCCD INP INN HPP HPN BPP BPN LPP LPN VTUNE VB IREF BIAS_EN RUN DAMP
xcore VDDA VSSA VCCD INP INN HPP HPN BPP BPN LPP LPN VTUNE VB IREF BIAS_EN RUN DAMP HPP HPN BPP BPN LPP LPN tbq_core
.ends tbq_filter
