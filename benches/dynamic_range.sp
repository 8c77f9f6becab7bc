tonebiquad band-pass level sweep at f0, for the level at which each output reaches 1 % THD
.param vtune=2.55 vb=2.15 amplitude=0 tone=100k
.include common/cells.spice
.include common/filter.spice
xdut vdda 0 vccd inp inn hpp hpn bpp bpn lpp lpn vtune_pin vb_pin iref bias_en run damp tbq_filter
.include common/nodeset.spice
.include common/enable.spice
vsigp sigp 0 dc 0.6 ac 0.5 sin(0.6 {amplitude/2} {tone})
vsign sign 0 dc 0.6 ac 0.5 180 sin(0.6 {-amplitude/2} {tone})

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
if tune_converged = 0
  echo error: the tuning search did not converge
  quit 1
end
ac lin 1 $&tune_f0 $&tune_f0
let drive = mag(v(inp)-v(inn))/mag(v(sigp)-v(sign))
set plot_ac=$curplot
setplot const
let drive = {$plot_ac}.drive
echo range_f0_hz = $&tune_f0

* targets of 0.8 to 7.8 Vpp by the ac gain, since the cells compress 4.4 Vpp to 2.4 Vpp at BP
let level = 0
let target = 0.8
while level < 9
  let source_amplitude = target/2/(tune_gain*drive)
  alterparam amplitude=$&source_amplitude
  alterparam tone=$&tune_f0
  reset
  save hpp hpn bpp bpn lpp lpn xdut.xcore.vcm
* 250 us is eight of the ring-up's 32 us time constants, the last four periods are analysed
  tran 80n 292u 250u 80n
  wrdata range_{$&level}.txt v(hpp) v(hpn) v(bpp) v(bpn) v(lpp) v(lpn) v(xdut.xcore.vcm)
  destroy $curplot
  setplot const
  echo range level $&level target $&target Vpp
  let level = level + 1
  let target = target*1.33
end
.endc
.end
