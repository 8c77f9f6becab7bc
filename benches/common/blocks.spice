* supplies, tuning pins through 10 kohm, reference from a pmos mirror, as in the filter benches
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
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

* bias_en and run from a logic gate's 1 kohm, high throughout unless enabled is 0, then run rises
* at run_at with the bias already on, as the control logic leaves it N1 cycles before run
.param enabled=1 run_at=1u
vbias_en bias_drive 0 {vccd}
vrun run_drive 0 pwl(0 {enabled*vccd} {run_at} {enabled*vccd} {run_at+5n} {vccd})
rbias_en bias_drive bias_en 1k
rrun run_drive run 1k

* the filter's devices first and in its order, so that a mismatch sample draws each of them as in the filter
xshift_bias bias_en bias_on bias_off vccd vdda 0 tbq_lvlshift
xshift_run run run_on run_off vccd vdda 0 tbq_lvlshift
xbias iref vtune_pin vb_pin vtune_i vb_i vbp vbpc vbn vcm bias_on bias_off vdda 0 tbq_bias
xsummer sum_inp sum_inn sum_bpp sum_bpn sum_lpp sum_lpn sum_outp sum_outn sum_outp sum_outn vtune_i vb_i vcm vbp vbpc vbn bias_on bias_off sum_damp_b vdda 0 tbq_summer
xband band_inp band_inn band_outp band_outn band_outp band_outn vtune_i vb_i vcm vbp vbpc vbn bias_on bias_off run_off vdda 0 tbq_integrator
xlow low_inp low_inn low_outp low_outn low_outp low_outn vtune_i vb_i vcm vbp vbpc vbn bias_on bias_off run_off vdda 0 tbq_integrator

* the outputs that feed the blocks sit at vcm in the filter
ecommon common 0 vcm 0 1
* one sweep drives every block to its output limits and the lone cell over 1 V, zero elsewhere
vsweep sweep 0 0
vsweep_back sweep_back 0 0
* a 100 kHz tone of 0.9 V differential into each integrator from rest, which swing_sign turns on and turns round
vswing_tone swing_tone 0 dc 0 sin(0 0.45 100k)
vswing_sign swing_sign 0 dc 0

* summer, its input from 0.6 V through the filter's 1 kohm a side, band-pass and low-pass inputs at vcm,
* loaded by the band-pass integrator's cell and 5 pF a side
* DAMP_B at VDDA, the start damping off, until the block run drops VDDA across vsum_damp
vsum_damp vdda sum_damp_b dc 0
.param input_common=0.6
vsum_sourcep sum_sourcep 0 dc {input_common} ac 0.5
vsum_sourcen sum_sourcen 0 dc {input_common} ac 0.5 180
* 0.55 of the sweep a side, since the summer's input cells, about 4.5 kohm a side, load its 1 kohm sources
esum_sweepp sum_drivep sum_sourcep sweep sweep_back 0.55
esum_sweepn sum_driven sum_sourcen sweep sweep_back -0.55
rsum_sourcep sum_drivep sum_inp 1k
rsum_sourcen sum_driven sum_inn 1k
vsum_bpp sum_bpp common dc 0 ac 0
vsum_bpn sum_bpn common dc 0 ac 0 180
vsum_lpp sum_lpp common dc 0 ac 0
vsum_lpn sum_lpn common dc 0 ac 0 180
vsum_x sum_x 0 0.6
vsum_y sum_y 0 0.6
xsum_next sum_outp sum_outn sum_x sum_y vtune_i vb_i 0 tbq_czarnul
csum_p sum_outp 0 5p
csum_n sum_outn 0 5p

* band-pass integrator, its input at vcm but for the tone, loaded by the low-pass integrator's cell, the summer's two
* damping cells and 5 pF a side
vband_p band_inp band_limitp dc 0 ac 0.5
vband_n band_inn band_limitn dc 0 ac 0.5 180
bband_limitp band_limitp common v=v(swing_tone)*v(swing_sign)
bband_limitn band_limitn common v=-v(swing_tone)*v(swing_sign)
vband_x band_x 0 0.6
vband_y band_y 0 0.6
xband_next band_outp band_outn band_x band_y vtune_i vb_i 0 tbq_czarnul
xband_damping_a band_outn band_outp band_x band_y vtune_i vb_i 0 tbq_damping
xband_damping_b band_outn band_outp band_x band_y vtune_i vb_i 0 tbq_damping
cband_p band_outp 0 5p
cband_n band_outn 0 5p
* dc feedback alone, 6e11 ohm at 100 kHz, so that the lone integrator has an operating point;
* the sweep opens the output from its virtual ground at dc, which drives the output to its limit
lband_p band_outp band_holdp 1e6
lband_n band_outn band_holdn 1e6
eband_holdp band_holdp xband.vgn sweep sweep_back 0.5
eband_holdn band_holdn xband.vgp sweep sweep_back -0.5

* low-pass integrator, its input at vcm but for the tone, loaded by the summer's two G5 cells and 5 pF a side
vlow_p low_inp low_limitp dc 0 ac 0.5
vlow_n low_inn low_limitn dc 0 ac 0.5 180
blow_limitp low_limitp common v=v(swing_tone)*v(swing_sign)
blow_limitn low_limitn common v=-v(swing_tone)*v(swing_sign)
vlow_x low_x 0 0.6
vlow_y low_y 0 0.6
xlow_next_a low_outp low_outn low_x low_y vtune_i vb_i 0 tbq_czarnul
xlow_next_b low_outp low_outn low_x low_y vtune_i vb_i 0 tbq_czarnul
clow_p low_outp 0 5p
clow_n low_outn 0 5p
llow_p low_outp low_holdp 1e6
llow_n low_outn low_holdn 1e6
elow_holdp low_holdp xlow.vgn sweep sweep_back 0.5
elow_holdn low_holdn xlow.vgp sweep sweep_back -0.5

* one unit cell driven differentially about 0.6 V into two 0.6 V virtual grounds, by the sweep
vcell_common cell_common 0 0.6
ecell_p cell_v1 cell_common sweep sweep_back 0.4
ecell_n cell_v2 cell_common sweep sweep_back -0.4
vcell_x cell_x 0 0.6
vcell_y cell_y 0 0.6
xcell cell_v1 cell_v2 cell_x cell_y vtune_i vb_i 0 tbq_czarnul
