* supplies, tuning pins through 10 kohm, reference from a pmos mirror, as in the filter benches
vdda vdda 0 {vdd}
vtune tune 0 {vtune}
rtune tune vtune_pin 10k
vvb bias 0 {vb}
rvb bias vb_pin 10k
.param reference_current=5u
vreference_supply reference_supply 0 {vdd}
ireference refd 0 {reference_current}
xreference refd refd reference_supply reference_supply sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=5.8 as=5.8 pd=21.16 ps=21.16
xmirror mirror refd reference_supply reference_supply sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=5.8 as=5.8 pd=21.16 ps=21.16
viref mirror iref 0

* enables at VDDA level, high throughout unless enabled is 0, then rising at 1 us
.param enabled=1
venable enable 0 pwl(0 {enabled*vdd} 1u {enabled*vdd} 1.01u {vdd})
venable_b enable_b 0 pwl(0 {(1-enabled)*vdd} 1u {(1-enabled)*vdd} 1.01u 0)
xbias iref vtune_pin vb_pin vtune_i vb_i vbp vbpc vbn vcm enable enable_b vdda 0 tbq_bias

* band-pass integrator, loaded by the low-pass integrator's cell, the summer's two damping cells and 5 pF a side
vband_p band_inp 0 dc 0.6 ac 0.5
vband_n band_inn 0 dc 0.6 ac 0.5 180
xband band_inp band_inn band_outp band_outn band_outp band_outn vtune_i vb_i vcm vbp vbpc vbn enable enable_b enable_b vdda 0 tbq_integrator
vband_x band_x 0 0.6
vband_y band_y 0 0.6
xband_next band_outp band_outn band_x band_y vtune_i vb_i 0 tbq_czarnul
xband_damping_a band_outn band_outp band_x band_y vtune_i vb_i 0 tbq_damping
xband_damping_b band_outn band_outp band_x band_y vtune_i vb_i 0 tbq_damping
cband_p band_outp 0 5p
cband_n band_outn 0 5p
* dc feedback alone, 6e11 ohm at 100 kHz, so that the lone integrator has an operating point
lband_p band_outp xband.vgn 1e6
lband_n band_outn xband.vgp 1e6

* low-pass integrator, loaded by the summer's two G5 cells and 5 pF a side
vlow_p low_inp 0 dc 0.6 ac 0.5
vlow_n low_inn 0 dc 0.6 ac 0.5 180
xlow low_inp low_inn low_outp low_outn low_outp low_outn vtune_i vb_i vcm vbp vbpc vbn enable enable_b enable_b vdda 0 tbq_integrator
vlow_x low_x 0 0.6
vlow_y low_y 0 0.6
xlow_next_a low_outp low_outn low_x low_y vtune_i vb_i 0 tbq_czarnul
xlow_next_b low_outp low_outn low_x low_y vtune_i vb_i 0 tbq_czarnul
clow_p low_outp 0 5p
clow_n low_outn 0 5p
llow_p low_outp xlow.vgn 1e6
llow_n low_outn xlow.vgp 1e6

* summer, its three inputs from sources, loaded by the band-pass integrator's cell and 5 pF a side
vsum_inp sum_inp 0 dc 0.6 ac 0.5
vsum_inn sum_inn 0 dc 0.6 ac 0.5 180
vsum_bpp sum_bpp 0 dc 0.6 ac 0
vsum_bpn sum_bpn 0 dc 0.6 ac 0 180
vsum_lpp sum_lpp 0 dc 0.6 ac 0
vsum_lpn sum_lpn 0 dc 0.6 ac 0 180
xsummer sum_inp sum_inn sum_bpp sum_bpn sum_lpp sum_lpn sum_outp sum_outn sum_outp sum_outn vtune_i vb_i vcm vbp vbpc vbn enable enable_b vdda 0 tbq_summer
vsum_x sum_x 0 0.6
vsum_y sum_y 0 0.6
xsum_next sum_outp sum_outn sum_x sum_y vtune_i vb_i 0 tbq_czarnul
csum_p sum_outp 0 5p
csum_n sum_outn 0 5p

* one unit cell swept differentially about 0.6 V into two 0.6 V virtual grounds
vcell_common cell_common 0 0.6
vcell_drive cell_drive 0 0
ecell_p cell_v1 cell_common cell_drive 0 0.5
ecell_n cell_v2 cell_common cell_drive 0 -0.5
vcell_x cell_x 0 0.6
vcell_y cell_y 0 0.6
xcell cell_v1 cell_v2 cell_x cell_y vtune_i vb_i 0 tbq_czarnul
