tonebiquad whole filter's operating point at a fixed VTUNE, from which the model's Q takes its lone blocks
.param vtune=2.6 vb=2.15
.include common/parents.spice
.include common/filter.spice
xdut vdda 0 vccd inp inn hpp hpn bpp bpn lpp lpn vtune_pin vb_pin iref bias_en run damp tbq_filter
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
let common_high = (v(hpp) + v(hpn))/2 - v(xdut.xcore.vcm)
let common_band = (v(bpp) + v(bpn))/2 - v(xdut.xcore.vcm)
let common_low = (v(lpp) + v(lpn))/2 - v(xdut.xcore.vcm)
set plot_op=$curplot
setplot const
let vcm_v = {$plot_op}.vcm_v
let common_high = {$plot_op}.common_high
let common_band = {$plot_op}.common_band
let common_low = {$plot_op}.common_low
* the lone blocks start from this point, which only serves with the bias on and no output latched
if abs(vcm_v - 0.6) > 0.05
  echo error: VCM is $&vcm_v V, off its 0.6 V working point
  quit 1
end
if abs(common_high) > 0.05 | abs(common_band) > 0.05 | abs(common_low) > 0.05
  echo error: an output common mode is off VCM by more than 50 mV
  quit 1
end
echo point_vcm_v = $&vcm_v
.endc
.end
