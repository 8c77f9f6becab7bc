* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* driver, 1 kohm a side
rsourcep sigp inp 1k
rsourcen sign inn 1k

* tuning pins through 10 kohm
vtune tune 0 {vtune}
rtune tune vtune_pin 10k
vvb bias 0 {vb}
rvb bias vb_pin 10k

* reference, 5 uA from a pmos mirror on a supply of its own, so vdda carries only the filter
.param reference_current=5u
vreference_supply reference_supply 0 {vdd}
ireference refd 0 {reference_current}
xreference refd refd reference_supply reference_supply sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=5.8 as=5.8 pd=21.16 ps=21.16
xmirror mirror refd reference_supply reference_supply sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=5.8 as=5.8 pd=21.16 ps=21.16
viref mirror iref 0

* 5 pF a side on every output
cloadhpp hpp 0 5p
cloadhpn hpn 0 5p
cloadbpp bpp 0 5p
cloadbpn bpn 0 5p
cloadlpp lpp 0 5p
cloadlpn lpn 0 5p
