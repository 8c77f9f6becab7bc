tonebiquad tuning search alone, for the benches whose transient carries the control logic
.param vtune=2.55 vb=2.15
.include common/parents.spice
.include common/filter.spice
xdut vdda 0 vccd inp inn hpp hpn bpp bpn lpp lpn vtune_pin vb_pin iref bias_en run damp tbq_filter
.include common/nodeset.spice
.include common/enable.spice
vsigp sigp 0 dc 0.6 ac 0.5
vsign sign 0 dc 0.6 ac 0.5 180

.control
set num_threads=1
* a failed operating point stops the run, where ngspice would take a 10 us transient for one
optran 1 1 1 0 10u 0
let tune_target = 100e3
let tune_low = 2.2
let tune_high = 2.95
.endc

.include common/tune.ctl

.control
if tune_gain <= 0
  echo error: the tuning search found no band-pass peak
  quit 1
end
op
* the model bench starts its lone blocks from this point
print all > filter_op.txt
let lp_offset = v(lpp) - v(lpn)
set plot_op=$curplot
setplot const
let lp_offset = {$plot_op}.lp_offset
echo tuned_converged = $&tune_converged
echo tuned_vtune = $&tune_vtune
echo tuned_f0_err_pct = $&tune_f0_error_percent
echo tuned_f0_hz = $&tune_f0
echo tuned_lp_offset_v = $&lp_offset
.endc
.end
