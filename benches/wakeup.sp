tonebiquad wake-up from power-down release with the control logic acting
.param vtune=2.55 vb=2.15 offset=0
.include common/parents.spice
.include common/filter.spice
xdut vdda 0 vccd inp inn hpp hpn bpp bpn lpp lpn vtune_pin vb_pin iref bias_en run damp tbq_filter
.include common/control.spice

* 1 MHz clock, reset released at 1 us, power-down released at 5 us
vclock clock 0 pulse(0 {vccd} 0.5u 5n 5n 495n 1u)
vreset rst_n 0 pwl(0 0 1u 0 1.005u {vccd})
vdown pd 0 pwl(0 {vccd} 5u {vccd} 5.005u 0)
xcontrol clock pd rst_n bias_en run ready damp vccd 0 tbq_bench_control

* offset is a fixed differential input that stands for the low-pass offset allowed
vsigp sigp 0 dc {0.6+offset/2}
vsign sign 0 dc {0.6-offset/2}

.control
set num_threads=1
* a failed operating point stops the run, where ngspice would take a 10 us transient for one
optran 1 1 1 0 10u 0
save hpp hpn bpp bpn lpp lpn run xdut.xcore.vcm
tran 100n 200u 0 100n
wrdata wake.txt v(hpp) v(hpn) v(bpp) v(bpn) v(lpp) v(lpn) v(run) v(xdut.xcore.vcm)
let lowpass_mv = 1e3*(v(lpp)[length(v(lpp))-1]-v(lpn)[length(v(lpn))-1])
echo lowpass_final_mv = $&lowpass_mv
.endc
.end
