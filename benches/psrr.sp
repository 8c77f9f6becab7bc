tonebiquad supply rejection from VDDA to the band-pass output at 100 kHz
.param vtune=2.55 vb=2.15 drive=1 ripple=0
.include common/cells.spice
.include common/filter.spice
xdut vdda_ripple 0 vccd inp inn hpp hpn bpp bpn lpp lpn vtune_pin vb_pin iref bias_en run damp tbq_filter
.include common/nodeset.spice
.include common/enable.spice
vripple vdda_ripple vdda dc 0 ac {ripple}
vsigp sigp 0 dc 0.6 ac {drive/2}
vsign sign 0 dc 0.6 ac {drive/2} 180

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
alterparam drive=0
alterparam ripple=1
reset
ac lin 1 100k 100k
let supply_gain = mag(v(bpp)-v(bpn))
set plot_ac=$curplot
setplot const
let supply_gain = {$plot_ac}.supply_gain
let psrr = 20*log10(tune_gain/max(supply_gain, 1e-12))
let supply_gain_db = 20*log10(max(supply_gain, 1e-12))
echo supply_gain_db = $&supply_gain_db
echo psrr_db = $&psrr
.endc
.end
