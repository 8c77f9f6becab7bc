tonebiquad low-pass distortion, 1 Vpp differential at 10 kHz
.param vtune=2.55 vb=2.15 amplitude=0
.include common/cells.spice
.include common/filter.spice
xdut vdda 0 vccd inp inn hpp hpn bpp bpn lpp lpn vtune_pin vb_pin iref bias_en run damp tbq_filter
.include common/nodeset.spice
.include common/enable.spice
* the tone starts at its peak, from an operating point at that input, which rings at f0 ten times less than a start at zero
vsigp sigp 0 dc 0.6 ac 0.5 sin(0.6 {amplitude/2} 10k 0 0 90)
vsign sign 0 dc 0.6 ac 0.5 180 sin(0.6 {-amplitude/2} 10k 0 0 90)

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
ac lin 1 10k 10k
let lowpass_gain = mag(v(lpp)-v(lpn))/mag(v(sigp)-v(sign))
set plot_ac=$curplot
setplot const
let lowpass_gain = {$plot_ac}.lowpass_gain
let source_amplitude = 0.5/lowpass_gain
alterparam amplitude=$&source_amplitude
reset
save lpp lpn
* the first 150 us let the ringing at f0 decay, the last period is analysed
tran 100n 250u 150u 100n
wrdata thd.txt v(lpp) v(lpn)
.endc
.end
