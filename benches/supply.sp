tonebiquad supply current, active and then powered down by the control logic
.param vtune=2.55 vb=2.15
.include common/parents.spice
.include common/filter.spice
xdut vdda 0 vccd inp inn hpp hpn bpp bpn lpp lpn vtune_pin vb_pin iref bias_en run damp tbq_filter
.include common/control.spice

* 1 MHz clock, power-down released at 5 us and raised again at 120 us
vclock clock 0 pulse(0 {vccd} 0.5u 5n 5n 495n 1u)
vreset rst_n 0 pwl(0 0 1u 0 1.005u {vccd})
vdown pd 0 pwl(0 {vccd} 5u {vccd} 5.005u 0 120u 0 120.005u {vccd})
xcontrol clock pd rst_n bias_en run ready damp vccd 0 tbq_bench_control

vsigp sigp 0 dc 0.6
vsign sign 0 dc 0.6

.control
set num_threads=1
* a failed operating point stops the run, where ngspice would take a 10 us transient for one
optran 1 1 1 0 10u 0
save vdda#branch vccd#branch viref#branch vsigp#branch vsign#branch vtune#branch vvb#branch
+ hpp hpn bpp bpn lpp lpn run xdut.xcore.vcm
tran 100n 240u 0 100n
let filter_supply = -(i(vdda)+i(vccd))+i(viref)
let pins = abs(i(vsigp))+abs(i(vsign))+abs(i(vtune))+abs(i(vvb))
meas tran active avg filter_supply from=100u to=115u
meas tran down avg filter_supply from=200u to=240u
meas tran pins_down avg pins from=200u to=240u
let i_active_ma = active*1e3
let i_pd_na = down*1e9
let i_pins_pd_na = pins_down*1e9
echo supply_i_active_ma = $&i_active_ma
echo supply_i_pd_na = $&i_pd_na
echo supply_i_pins_pd_na = $&i_pins_pd_na
wrdata supply.txt v(hpp) v(hpn) v(bpp) v(bpn) v(lpp) v(lpn) v(run) v(xdut.xcore.vcm)
.endc
.end
