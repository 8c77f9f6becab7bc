tonebiquad band-pass integrator loop, drawn cell in place, Tian probe pair in its output joint
* vtune 2.9 V, the heaviest load that the tuning range allows, since it gives the cells their least resistance
.param vtune=2.9 vb=2.15
.include common/cells.spice
.include common/filter.spice
.include common/enable.spice
xdut vdda 0 vccd inp inn hpp hpn bpp bpn lpp lpn vtune_pin vb_pin iref bias_en run damp
+ hpp hpn drive_bpp drive_bpn lpp lpn tbq_core
.include common/nodeset_core.spice
vsigp sigp 0 dc 0.6 ac 0
vsign sign 0 dc 0.6 ac 0

* probes, plus terminal on the load side
vprobe_bpp bpp drive_bpp dc 0 ac 0
vprobe_bpn bpn drive_bpn dc 0 ac 0
iprobe_bpp 0 drive_bpp dc 0 ac 0
iprobe_bpn 0 drive_bpn dc 0 ac 0

.control
set num_threads=1
* a failed operating point stops the run, where ngspice would take a 10 us transient for one
optran 1 1 1 0 10u 0
op
* and a wrong one, which leaves the outputs away from the common mode
let common = (v(bpp) + v(bpn))/2 - v(xdut.vcm)
let differential = v(bpp) - v(bpn)
echo operating point: band-pass outputs $&common V from vcm in common mode and $&differential V apart
if abs(common) > 0.03 | abs(differential) > 0.03
  echo error: the band-pass outputs are away from their working point
  quit 1
end
destroy all
alter @vprobe_bpp[acmag]=1
alter @vprobe_bpn[acmag]=1
alter @vprobe_bpn[acphase]=180
ac dec 20 1k 2g
wrdata band_dm_1.txt v(drive_bpp) v(drive_bpn) v(bpp) v(bpn) i(vprobe_bpp) i(vprobe_bpn) v(xdut.xband.vgp) v(xdut.xband.vgn)
destroy all
alter @iprobe_bpp[acmag]=1
alter @iprobe_bpn[acmag]=1
alter @iprobe_bpn[acphase]=180
alter @vprobe_bpp[acmag]=0
alter @vprobe_bpn[acmag]=0
ac dec 20 1k 2g
wrdata band_dm_2.txt v(drive_bpp) v(drive_bpn) v(bpp) v(bpn) i(vprobe_bpp) i(vprobe_bpn) v(xdut.xband.vgp) v(xdut.xband.vgn)
.endc
.end
