tonebiquad band-pass output noise, with a cell and a poly resistor checked against their thermal noise
.param vtune=2.55 vb=2.15
.param ideal_g=1u ideal_gd=0.1u ideal_s=4u ideal_sd=0.4u ideal_c=20p
.include common/cells.spice
.include common/filter.spice
xdut vdda 0 vccd inp inn hpp hpn bpp bpn lpp lpn vtune_pin vb_pin iref bias_en run damp tbq_filter
.include common/nodeset.spice
.include common/enable.spice
.include common/replica.spice
vsigp sigp 0 dc 0.6 ac 0.5
vsign sign 0 dc 0.6 ac 0.5 180

* one unit cell and one damping cell on the filter's gate nets, every terminal at 0.6 V
vcheck_v1 check_v1 0 0.6
vcheck_v2 check_v2 0 0.6
vcheck_x check_x 0 dc 0.6 ac 1
vcheck_y check_y 0 0.6
xcheck_unit check_v1 check_v2 check_x check_y xdut.xcore.vtune_i xdut.xcore.vb_i 0 tbq_czarnul
hcheck_unit check_unit_sense 0 vcheck_x 1
vcheckd_v1 checkd_v1 0 0.6
vcheckd_v2 checkd_v2 0 0.6
vcheckd_x checkd_x 0 dc 0.6 ac 1
vcheckd_y checkd_y 0 0.6
xcheck_damping checkd_v1 checkd_v2 checkd_x checkd_y xdut.xcore.vtune_i xdut.xcore.vb_i 0 tbq_damping

* one divider resistor of the bias cell
vcheck_a check_a 0 0.6
vcheck_b check_b 0 dc 0.6 ac 1
xcheck_resistor check_a check_b 0 sky130_fd_pr__res_high_po w=0.35 l=80
hcheck_resistor check_resistor_sense 0 vcheck_b 1

* reads the corner's temperature
vthermometer thermometer 0 0
rthermometer thermometer 0 1k

* ideal biquad with the cells' G and C, noiseless op-amps, each virtual ground's cell noise as a resistor
videal_p ideal_inp 0 dc 0.6 ac 0.5
videal_n ideal_inn 0 dc 0.6 ac -0.5
videal_cm ideal_cm 0 0.6
g3p ideal_inp ideal_sp ideal_inp ideal_sp {2*ideal_g + ideal_gd}
g3n ideal_inn ideal_sn ideal_inn ideal_sn {2*ideal_g + ideal_gd}
g6p ideal_hpp ideal_sp ideal_hpp ideal_sp {2*ideal_g}
g6n ideal_hpn ideal_sn ideal_hpn ideal_sn {2*ideal_g}
g4p ideal_bpn ideal_sp ideal_bpn ideal_sp {2*ideal_gd}
g4n ideal_bpp ideal_sn ideal_bpp ideal_sn {2*ideal_gd}
g5p ideal_lpp ideal_sp ideal_lpp ideal_sp {2*ideal_g}
g5n ideal_lpn ideal_sn ideal_lpn ideal_sn {2*ideal_g}
g1p ideal_hpp ideal_ap ideal_hpp ideal_ap {ideal_g}
g1n ideal_hpn ideal_an ideal_hpn ideal_an {ideal_g}
g2p ideal_bpp ideal_bp2 ideal_bpp ideal_bp2 {ideal_g}
g2n ideal_bpn ideal_bn2 ideal_bpn ideal_bn2 {ideal_g}
c1p ideal_ap ideal_bpp {ideal_c}
c1n ideal_an ideal_bpn {ideal_c}
c2p ideal_bp2 ideal_lpp {ideal_c}
c2n ideal_bn2 ideal_lpn {ideal_c}
* six unit cells and three damping cells on each summer virtual ground, one unit on each integrator's
rnoise_sp ideal_sp ideal_cm {1/(6*ideal_s + 3*ideal_sd)}
rnoise_sn ideal_sn ideal_cm {1/(6*ideal_s + 3*ideal_sd)}
rnoise_ap ideal_ap ideal_cm {1/ideal_s}
rnoise_an ideal_an ideal_cm {1/ideal_s}
rnoise_bp2 ideal_bp2 ideal_cm {1/ideal_s}
rnoise_bn2 ideal_bn2 ideal_cm {1/ideal_s}
esummerp ideal_hpp ideal_cm ideal_sn ideal_sp 5e5
esummern ideal_cm ideal_hpn ideal_sn ideal_sp 5e5
efirstp ideal_bpp ideal_cm ideal_an ideal_ap 5e5
efirstn ideal_cm ideal_bpn ideal_an ideal_ap 5e5
esecondp ideal_lpp ideal_cm ideal_bn2 ideal_bp2 5e5
esecondn ideal_cm ideal_lpn ideal_bn2 ideal_bp2 5e5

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
echo vtune_v = $&tune_vtune

* band-pass noise first, so that its spectrum is the plot noise1
noise v(bpp,bpn) vsigp dec 100 1k 200k 1
print all > noise_parts.txt
wrdata noise_density.txt noise1.onoise_spectrum
let vn_bp_uv = onoise_total*1e6
set plot_noise=$curplot
setplot const
let vn_bp_uv = {$plot_noise}.vn_bp_uv

* cell and resistor conductances, replica G and the plate capacitance at the tuned gates
op
let unit_g = abs(i(vreplica_x) - i(vreplica_y))/0.02
let damping_g = abs(i(vdamping_x) - i(vdamping_y))/0.02
let absolute_temperature = @rthermometer[temp] + 273.15
set plot_op=$curplot
setplot const
let unit_g = {$plot_op}.unit_g
let damping_g = {$plot_op}.damping_g
let absolute_temperature = {$plot_op}.absolute_temperature
ac lin 1 10k 10k
let unit_s = mag(i(vcheck_x))
let damping_s = mag(i(vcheckd_x))
let resistor_g = mag(i(vcheck_b))
let integrator_c = (mag(i(vreplica_vgn)) + mag(i(vreplica_vgp)))/2/(2*pi*10e3)
set plot_ac=$curplot
setplot const
let unit_s = {$plot_ac}.unit_s
let damping_s = {$plot_ac}.damping_s
let resistor_g = {$plot_ac}.resistor_g
let integrator_c = {$plot_ac}.integrator_c

* thermal noise is flat, so the integral over 10 kHz gives the density
noise v(check_unit_sense) vcheck_x lin 11 10k 20k
let cell_density = onoise_total^2/10e3
set plot_noise=$curplot
setplot const
let cell_noise_ratio = {$plot_noise}.cell_density/(4*boltz*absolute_temperature*unit_s)
noise v(check_resistor_sense) vcheck_b lin 11 10k 20k
let resistor_density = onoise_total^2/10e3
set plot_noise=$curplot
setplot const
let resistor_noise_ratio = {$plot_noise}.resistor_density/(4*boltz*absolute_temperature*resistor_g)

* ideal biquad at the same G, ga + gb and C
alterparam ideal_g=$&unit_g
alterparam ideal_gd=$&damping_g
alterparam ideal_s=$&unit_s
alterparam ideal_sd=$&damping_s
alterparam ideal_c=$&integrator_c
reset
noise v(ideal_bpp,ideal_bpn) videal_p dec 100 1k 200k
let vn_bp_ideal_uv = onoise_total*1e6
set plot_noise=$curplot
setplot const
let vn_bp_ideal_uv = {$plot_noise}.vn_bp_ideal_uv

* a ratio that is not a number prints as a note, never as a figure
let ratio_finite = 0
if cell_noise_ratio > -1e30
  if cell_noise_ratio < 1e30
    let ratio_finite = 1
  end
end
if ratio_finite = 1
  echo cell_noise_ratio = $&cell_noise_ratio
else
  echo cell noise check: the ratio is not a number
end
let ratio_finite = 0
if resistor_noise_ratio > -1e30
  if resistor_noise_ratio < 1e30
    let ratio_finite = 1
  end
end
if ratio_finite = 1
  echo resistor_noise_ratio = $&resistor_noise_ratio
else
  echo resistor noise check: the ratio is not a number
end
let unit_sum_us = unit_s*1e6
let unit_g_us = unit_g*1e6
echo unit_sum_us = $&unit_sum_us
echo unit_g_us = $&unit_g_us
echo vn_bp_uv = $&vn_bp_uv
echo vn_bp_ideal_uv = $&vn_bp_ideal_uv
let integrator_pf = integrator_c*1e12
echo integrator_c_pf = $&integrator_pf
.endc
.end
