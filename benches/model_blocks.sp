tonebiquad blocks alone at the tuned VTUNE, for the model's parameters
.param vtune=2.55 vb=2.15 tone=100k sweeps=1 tones=1
.include common/cells.spice
.include common/blocks.spice
* carry the tone and the choice of sweeps into the control section
vtone tone_value 0 {tone}
vsweeps sweeps_value 0 {sweeps}
vtones tones_value 0 {tones}

.control
set num_threads=1
* a failed operating point stops the run, where ngspice would take a 10 us transient for one
optran 1 1 1 0 10u 0
* gear integration, since trapezoidal steps collapsed in the lone blocks' transients at ff_hot and never recovered
option method=gear
op
let common_band = (v(band_outp) + v(band_outn))/2 - v(vcm)
let common_low = (v(low_outp) + v(low_outn))/2 - v(vcm)
let common_summer = (v(sum_outp) + v(sum_outn))/2 - v(vcm)
let vcm_v = v(vcm)
let vdda_v = v(vdda)
let summer_hold_v = v(sum_outp) - v(sum_outn)
let band_hold_v = v(band_outp) - v(band_outn)
let low_hold_v = v(low_outp) - v(low_outn)
let tone_hz = v(tone_value)
let sweeps_on = v(sweeps_value)
let tones_on = v(tones_value)
set plot_op=$curplot
setplot const
let common_band = {$plot_op}.common_band
let common_low = {$plot_op}.common_low
let common_summer = {$plot_op}.common_summer
let vcm_v = {$plot_op}.vcm_v
let vdda_v = {$plot_op}.vdda_v
let summer_hold_v = {$plot_op}.summer_hold_v
let band_hold_v = {$plot_op}.band_hold_v
let low_hold_v = {$plot_op}.low_hold_v
let tone_hz = {$plot_op}.tone_hz
let sweeps_on = {$plot_op}.sweeps_on
let tones_on = {$plot_op}.tones_on
* the figures only hold with the bias on and every op-amp at its working point
if abs(vcm_v - 0.6) > 0.05
  echo error: VCM is $&vcm_v V, off its 0.6 V working point
  quit 1
end
if abs(common_band) > 0.05
  echo error: the band-pass integrator output common mode is $&common_band V off VCM
  quit 1
end
if abs(common_low) > 0.05
  echo error: the low-pass integrator output common mode is $&common_low V off VCM
  quit 1
end
if abs(common_summer) > 0.05
  echo error: the summer output common mode is $&common_summer V off VCM
  quit 1
end

* the summer's input at vcm too, which leaves its op-amp's offset alone
alter vsum_sourcep dc = $&vcm_v
alter vsum_sourcen dc = $&vcm_v
op
let summer_alone_v = v(sum_outp) - v(sum_outn)
let common_alone = (v(sum_outp) + v(sum_outn))/2 - v(vcm)
set plot_op=$curplot
setplot const
let summer_alone_v = {$plot_op}.summer_alone_v
let common_alone = {$plot_op}.common_alone
if abs(common_alone) > 0.05
  echo error: the summer output common mode is $&common_alone V off VCM with its input at VCM
  quit 1
end
alter vsum_sourcep dc = 0.6
alter vsum_sourcen dc = 0.6

* integrators and the summer's input path at the filter's f0
ac lin 1 $&tone_hz $&tone_hz
let band = (v(band_outp) - v(band_outn))/(v(band_inp) - v(band_inn))
let low = (v(low_outp) - v(low_outn))/(v(low_inp) - v(low_inn))
let summer_input = (v(sum_outp) - v(sum_outn))/(v(sum_sourcep) - v(sum_sourcen))
let band_re = real(band)
let band_im = imag(band)
let low_re = real(low)
let low_im = imag(low)
let summer_input_re = real(summer_input)
let summer_input_im = imag(summer_input)
set plot_ac=$curplot
setplot const
let band_re = {$plot_ac}.band_re
let band_im = {$plot_ac}.band_im
let low_re = {$plot_ac}.low_re
let low_im = {$plot_ac}.low_im
let summer_input_re = {$plot_ac}.summer_input_re
let summer_input_im = {$plot_ac}.summer_input_im
alter @vsum_sourcep[acmag] = 0
alter @vsum_sourcen[acmag] = 0
alter @vsum_bpp[acmag] = 0.5
alter @vsum_bpn[acmag] = 0.5
ac lin 1 $&tone_hz $&tone_hz
let summer_band = (v(sum_outp) - v(sum_outn))/(v(sum_bpp) - v(sum_bpn))
let summer_band_re = real(summer_band)
let summer_band_im = imag(summer_band)
set plot_ac=$curplot
setplot const
let summer_band_re = {$plot_ac}.summer_band_re
let summer_band_im = {$plot_ac}.summer_band_im

* the band-pass input again with the start damping on, DAMP_B at VSSA
alter vsum_damp dc = $&vdda_v
op
let common_damped = (v(sum_outp) + v(sum_outn))/2 - v(vcm)
set plot_op=$curplot
setplot const
let common_damped = {$plot_op}.common_damped
if abs(common_damped) > 0.05
  echo error: the summer output common mode is $&common_damped V off VCM with the start damping on
  quit 1
end
ac lin 1 $&tone_hz $&tone_hz
let summer_damped = (v(sum_outp) - v(sum_outn))/(v(sum_bpp) - v(sum_bpn))
let summer_damped_re = real(summer_damped)
let summer_damped_im = imag(summer_damped)
set plot_ac=$curplot
setplot const
let summer_damped_re = {$plot_ac}.summer_damped_re
let summer_damped_im = {$plot_ac}.summer_damped_im
alter vsum_damp dc = 0
alter @vsum_bpp[acmag] = 0
alter @vsum_bpn[acmag] = 0
alter @vsum_lpp[acmag] = 0.5
alter @vsum_lpn[acmag] = 0.5
ac lin 1 $&tone_hz $&tone_hz
let summer_low = (v(sum_outp) - v(sum_outn))/(v(sum_lpp) - v(sum_lpn))
let summer_low_re = real(summer_low)
let summer_low_im = imag(summer_low)
set plot_ac=$curplot
setplot const
let summer_low_re = {$plot_ac}.summer_low_re
let summer_low_im = {$plot_ac}.summer_low_im

* the unit cell's current over 1 V differential, and every output driven to its limit, from the
* operating point outward on each side, since a sweep that starts at its far end needs gmin stepping at every point;
* vsweep_back drives the other side
if sweeps_on > 0.5
  save cell_v1 cell_v2 sum_outp sum_outn band_outp band_outn low_outp low_outn vcell_x#branch vcell_y#branch
  dc vsweep 0 1.3 0.05
  wrdata sweep_up.txt i(vcell_x) - i(vcell_y) v(cell_v1) - v(cell_v2) v(sum_outp) v(sum_outn) v(band_outp) v(band_outn) v(low_outp) v(low_outn)
  dc vsweep_back 0 1.3 0.05
  wrdata sweep_down.txt i(vcell_x) - i(vcell_y) v(cell_v1) - v(cell_v2) v(sum_outp) v(sum_outn) v(band_outp) v(band_outn) v(low_outp) v(low_outn)
end
* the integrators' limits from half a period of the tone each way, since a lone integrator's dc sweep
* latches once its common-mode sense runs out, far inside the swing that the filter reaches at f0
if tones_on > 0.5
  save band_outp band_outn low_outp low_outn vcm
  alter vswing_sign dc = 1
  tran 10n 6u
  wrdata limit_up.txt v(band_outp) v(band_outn) v(low_outp) v(low_outn) v(vcm)
  alter vswing_sign dc = -1
  tran 10n 6u
  wrdata limit_down.txt v(band_outp) v(band_outn) v(low_outp) v(low_outn) v(vcm)
end

echo vcm_v = $&vcm_v
echo summer_hold_v = $&summer_hold_v
echo summer_alone_v = $&summer_alone_v
echo band_hold_v = $&band_hold_v
echo low_hold_v = $&low_hold_v
echo band_re = $&band_re
echo band_im = $&band_im
echo low_re = $&low_re
echo low_im = $&low_im
echo summer_input_re = $&summer_input_re
echo summer_input_im = $&summer_input_im
echo summer_band_re = $&summer_band_re
echo summer_band_im = $&summer_band_im
echo summer_damped_re = $&summer_damped_re
echo summer_damped_im = $&summer_damped_im
echo summer_low_re = $&summer_low_re
echo summer_low_im = $&summer_low_im
.endc
.end
