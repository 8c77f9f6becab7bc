tonebiquad blocks alone at the tuned VTUNE, for the model's parameters
.param vtune=2.55 vb=2.15 tone=100k
.include common/cells.spice
.include common/blocks.spice
* carries the tone into the control section
vtone tone_value 0 {tone}

.control
set num_threads=1
* a failed operating point stops the run, where ngspice would take a 10 us transient for one
optran 1 1 1 0 10u 0
op
let common_band = (v(band_outp) + v(band_outn))/2 - v(vcm)
let common_low = (v(low_outp) + v(low_outn))/2 - v(vcm)
let common_summer = (v(sum_outp) + v(sum_outn))/2 - v(vcm)
let vcm_v = v(vcm)
let summer_offset_v = v(sum_outp) - v(sum_outn)
let tone_hz = v(tone_value)
set plot_op=$curplot
setplot const
let common_band = {$plot_op}.common_band
let common_low = {$plot_op}.common_low
let common_summer = {$plot_op}.common_summer
let vcm_v = {$plot_op}.vcm_v
let summer_offset_v = {$plot_op}.summer_offset_v
let tone_hz = {$plot_op}.tone_hz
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

* integrators and the summer's input path at the filter's f0
ac lin 1 $&tone_hz $&tone_hz
let band = (v(band_outp) - v(band_outn))/(v(band_inp) - v(band_inn))
let low = (v(low_outp) - v(low_outn))/(v(low_inp) - v(low_inn))
let summer_input = (v(sum_outp) - v(sum_outn))/(v(sum_inp) - v(sum_inn))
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
alter @vsum_inp[acmag] = 0
alter @vsum_inn[acmag] = 0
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

* one cell's differential current over 1 Vpp differential, for its distortion
dc vcell_drive -0.5 0.5 0.01
wrdata cell.txt i(vcell_x) - i(vcell_y)

echo vcm_v = $&vcm_v
echo summer_offset_v = $&summer_offset_v
echo band_re = $&band_re
echo band_im = $&band_im
echo low_re = $&low_re
echo low_im = $&low_im
echo summer_input_re = $&summer_input_re
echo summer_input_im = $&summer_input_im
echo summer_band_re = $&summer_band_re
echo summer_band_im = $&summer_band_im
echo summer_low_re = $&summer_low_re
echo summer_low_im = $&summer_low_im
.endc
.end
