* ideal fully differential khn biquad, tuned by benches/common/tune.ctl

.param vtune=2.6 vb=2.2 k=31u c=20p gain=1e6 vcm=0.6
.param ratio3=1 ratio4=0.1 ratio5=1 ratio6=1 amplitude=0.5 tone=10k
.param g='k*(vtune-vb)'

* amplitude is the differential peak of the tone
vinp inp 0 dc {vcm} ac 0.5 sin({vcm} {amplitude/2} {tone})
vinn inn 0 dc {vcm} ac -0.5 sin({vcm} {-amplitude/2} {tone})
vcm cm 0 dc {vcm}

* cells as conductances, g = k (vtune - vb)
g3p inp sp inp sp {ratio3*g}
g3n inn sn inn sn {ratio3*g}
g6p hpp sp hpp sp {ratio6*g}
g6n hpn sn hpn sn {ratio6*g}
* damping from bp crossed
g4p bpn sp bpn sp {ratio4*g}
g4n bpp sn bpp sn {ratio4*g}
g5p lpp sp lpp sp {ratio5*g}
g5n lpn sn lpn sn {ratio5*g}
g1p hpp ap hpp ap {g}
g1n hpn an hpn an {g}
g2p bpp bp2 bpp bp2 {g}
g2n bpn bn2 bpn bn2 {g}

c1p ap bpp {c}
c1n an bpn {c}
c2p bp2 lpp {c}
c2n bn2 lpn {c}

* op-amps, outp - outn = -gain (inp - inn), output common mode at vcm
esummerp hpp cm sn sp {gain/2}
esummern cm hpn sn sp {gain/2}
efirstp bpp cm an ap {gain/2}
efirstn cm bpn an ap {gain/2}
esecondp lpp cm bn2 bp2 {gain/2}
esecondn cm lpn bn2 bp2 {gain/2}

.control
set num_threads=1
let tune_target = 100e3
let tune_low = 2.3
let tune_high = 3.2
.endc

.include ../../benches/common/tune.ctl

.control
tran 0.1u 1m 0 0.1u
wrdata khn_lp.txt v(lpp)-v(lpn)
echo tuned vtune {$&tune_vtune} f0 {$&tune_f0} error {$&tune_f0_error_percent} q {$&tune_q} gain {$&tune_gain} steps {$&tune_steps}
quit 0
.endc

.end
