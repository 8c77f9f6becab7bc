tonebiquad tuning, Q and triode margin at full swing
.param vtune=2.55 vb=2.15 amplitude=0 tone=100k kick=1
.include common/cells.spice
.include common/filter.spice
xdut vdda 0 vccd inp inn hpp hpn bpp bpn lpp lpn vtune_pin vb_pin iref bias_en run damp tbq_filter
.include common/nodeset.spice
.include common/enable.spice
.include common/replica.spice
* the tone starts at kick times its amplitude and falls to it after two periods
vsigp sigp_tone 0 dc 0.6 ac 0.5 sin(0.6 {kick*amplitude/2} {tone})
vsign sign_tone 0 dc 0.6 ac 0.5 180 sin(0.6 {-kick*amplitude/2} {tone})
vkickp sigp sigp_tone sin(0 {(1-kick)*amplitude/2} {tone} {2/tone})
vkickn sign sign_tone sin(0 {(kick-1)*amplitude/2} {tone} {2/tone})
* 1 V in a mismatch sample
vmismatch mismatch 0 {MC_MM_SWITCH}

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

* ideal biquad from the replicas at the tuned gates
alterparam vtune=$&tune_vtune
reset
op
let unit_g = abs(i(vreplica_x) - i(vreplica_y))/0.02
let damping_g = abs(i(vdamping_x) - i(vdamping_y))/0.02
let mismatch = v(mismatch)
set plot_op=$curplot
setplot const
let unit_g = {$plot_op}.unit_g
let damping_g = {$plot_op}.damping_g
let mismatch = {$plot_op}.mismatch
ac lin 1 $&tune_f0 $&tune_f0
let integrator_c = (mag(i(vreplica_vgn)) + mag(i(vreplica_vgp)))/2/(2*pi*tune_f0)
let drive = mag(v(inp)-v(inn))/mag(v(sigp)-v(sign))
set plot_ac=$curplot
setplot const
let integrator_c = {$plot_ac}.integrator_c
let drive = {$plot_ac}.drive
let ideal_f0 = unit_g/(2*pi*integrator_c)
let ideal_q = unit_g/damping_g

* band-pass response at the tuned gates, for the datasheet
ac dec 40 10k 1meg
let response = (v(bpp)-v(bpn))/(v(inp)-v(inn))
wrdata response.txt mag(response) ph(response)
setplot const

echo f0_err_pct = $&tune_f0_error_percent
echo vtune_v = $&tune_vtune
echo q = $&tune_q
echo gain_bp_ac = $&tune_gain
let ideal_f0_khz = ideal_f0/1e3
echo ideal_f0_khz = $&ideal_f0_khz
echo ideal_q = $&ideal_q
let integrator_pf = integrator_c*1e12
echo integrator_c_pf = $&integrator_pf

* a mismatch sample is judged on Q alone, so it leaves out the full-swing runs and says so to the triode script
if mismatch > 0.5
  echo mismatch sample without the full-swing runs > full_swing_skipped.txt
  quit 0
end

* full swing at f0, 1 Vpp differential at band-pass, rescaled once for the cells' compression
* a kick to a typical 5 % compression settles the swing within 0.1 % by 160 us, against 260 us from rest, since the cells' compression settles slowly
let source_amplitude = 0.5/(tune_gain*drive)
let kick = 0.95/(1 - exp(-2*pi/tune_q))
let swing_pass = 0
while swing_pass < 2
  alterparam amplitude=$&source_amplitude
  alterparam tone=$&tune_f0
  alterparam kick=$&kick
  reset
  save inp inn hpp hpn bpp bpn lpp lpn xdut.xcore.vb_i
  + xdut.xcore.xsummer.vgp xdut.xcore.xsummer.vgn xdut.xcore.xband.vgp xdut.xcore.xband.vgn
  + xdut.xcore.xlow.vgp xdut.xcore.xlow.vgn
  tran 100n 180u 160u 100n
  let bp_out = v(bpp)-v(bpn)
  let hp_out = v(hpp)-v(hpn)
  let lp_out = v(lpp)-v(lpn)
  meas tran swing_bp pp bp_out from=160u to=180u
  meas tran swing_hp pp hp_out from=160u to=180u
  meas tran swing_lp pp lp_out from=160u to=180u
  let highest = vecmax(v(hpp))
  let highest = max(highest, vecmax(v(hpn)))
  let highest = max(highest, vecmax(v(bpp)))
  let highest = max(highest, vecmax(v(bpn)))
  let highest = max(highest, vecmax(v(lpp)))
  let highest = max(highest, vecmax(v(lpn)))
  let highest = max(highest, vecmax(v(inp)))
  let highest = max(highest, vecmax(v(inn)))
  wrdata triode.txt v(xdut.xcore.vb_i) v(inp) v(inn) v(hpp) v(hpn) v(bpp) v(bpn) v(lpp) v(lpn)
  + v(xdut.xcore.xsummer.vgp) v(xdut.xcore.xsummer.vgn) v(xdut.xcore.xband.vgp) v(xdut.xcore.xband.vgn)
  + v(xdut.xcore.xlow.vgp) v(xdut.xcore.xlow.vgn)
  set plot_tran=$curplot
  setplot const
  let highest = {$plot_tran}.highest
  let swing_bp = {$plot_tran}.swing_bp
  let swing_hp = {$plot_tran}.swing_hp
  let swing_lp = {$plot_tran}.swing_lp
  destroy {$plot_tran}
  setplot const
  let source_amplitude = source_amplitude*1.02/min(swing_bp, min(swing_hp, swing_lp))
  let swing_pass = swing_pass + 1
end

* replica threshold at the highest terminal voltage
alterparam vhigh=$&highest
reset
op
let threshold = @m.xthreshold.msky130_fd_pr__nfet_g5v0d10v5[vth]
set plot_threshold=$curplot
setplot const
let threshold = {$plot_threshold}.threshold
wrdata threshold.txt threshold
echo vt_replica_v = $&threshold
echo swing_bp_vpp = $&swing_bp
echo swing_hp_vpp = $&swing_hp
echo swing_lp_vpp = $&swing_lp
.endc
.end
