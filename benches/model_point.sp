tonebiquad whole filter's operating point at a fixed VTUNE, from which the model's Q takes its lone blocks
.param vtune=2.6 vb=2.15
.include common/parents.spice
.include common/filter.spice
xdut vdda 0 vccd inp inn hpp hpn bpp bpn lpp lpn vtune_pin vb_pin iref bias_en run tbq_filter
.include common/nodeset.spice
.include common/enable.spice
vsigp sigp 0 dc 0.6
vsign sign 0 dc 0.6

.control
set num_threads=1
* a failed operating point stops the run, where ngspice would take a 10 us transient for one
optran 1 1 1 0 10u 0
op
print all > filter_op.txt
let vcm_v = v(xdut.xcore.vcm)
set plot_op=$curplot
setplot const
let vcm_v = {$plot_op}.vcm_v
echo point_vcm_v = $&vcm_v
.endc
.end
