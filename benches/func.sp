tonebiquad function, a 100 kHz burst through the whole filter with its control logic acting
.param vtune=2.55 vb=2.15 tone=100k
.include common/parents.spice
.include common/filter.spice
xdut vdda 0 vccd inp inn hpp hpn bpp bpn lpp lpn vtune_pin vb_pin iref bias_en run damp tbq_filter
.include common/control.spice

* 1 MHz clock, reset released at 1 us, power-down released at 5 us
vclock clock 0 pulse(0 {vccd} 0.5u 5n 5n 495n 1u)
vreset rst_n 0 pwl(0 0 1u 0 1.005u {vccd})
vdown pd 0 pwl(0 {vccd} 5u {vccd} 5.005u 0)
xcontrol clock pd rst_n bias_en run ready damp vccd 0 tbq_bench_control

* burst of 24 cycles from 120 us, 0.1 Vpp differential at the source
vsigp sigp 0 dc 0.6 sin(0.6 0.025 {tone} 120u)
vsign sign 0 dc 0.6 sin(0.6 -0.025 {tone} 120u)

.control
set num_threads=1
* a failed operating point stops the run, where ngspice would take a 10 us transient for one
optran 1 1 1 0 10u 0
save inp inn bpp bpn ready run bias_en
tran 100n 360u 0 100n
let ready_at = -1
meas tran ready_at when v(ready)=0.9 rise=1
let input_pins = v(inp)-v(inn)
let band = v(bpp)-v(bpn)
* four cycles from 200 us into the burst, over six time constants Q/(pi f0)
meas tran input_pp pp input_pins from=320u to=360u
meas tran band_pp pp band from=320u to=360u
if ready_at lt 0
  echo error: ready never rose
  quit 1
end
let ready_us = ready_at*1e6
let gain = band_pp/input_pp
echo ready_us = $&ready_us
echo gain_bp = $&gain
.endc
.end
