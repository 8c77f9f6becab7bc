tonebiquad offset, zero input, settled low-pass differential at the tuned VTUNE
.param vtune=2.55 vb=2.15
.include common/cells.spice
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
let vos = 1e3*(v(lpp)-v(lpn))
let vcm = v(xdut.xcore.vcm)
let common_hp = (v(hpp)+v(hpn))/2
let common_bp = (v(bpp)+v(bpn))/2
let common_lp = (v(lpp)+v(lpn))/2
let away = max(abs(common_hp-vcm), max(abs(common_bp-vcm), abs(common_lp-vcm)))
if abs(vcm-0.6) gt 0.08
  echo error: VCM at $&vcm V, the bias is not working
  quit 1
end
if away gt 0.05
  echo error: an output common mode lies $&away V from VCM, the filter is not at its working point
  quit 1
end
echo vcm_v = $&vcm
echo common_hp_v = $&common_hp
echo common_bp_v = $&common_bp
echo common_lp_v = $&common_lp
echo vos_lp_mv = $&vos
.endc
.end
