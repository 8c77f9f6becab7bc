Design notes
============

These notes keep the choices made from simulation for the present design. Figures name
the run that made them. The design failures met on the way, each with its cause and fix,
are kept apart in ``doc/failure_log.rst``. Runs named
``signoff sim`` were made with ``signoff sim signoff/tonebiquad.toml BENCH --corner tt
--samples 0`` on the schematic, with the kit's models and junction areas.

Fixed gate bias VB
------------------

VB must keep the VB-gated Czarnul devices in triode at the slow and cold corner, with
body effect, while every terminal swings to VCM + 0.25 V. The rule is VB = VT + VCM +
0.25 V + 50 mV, where VT is taken from a replica unit device (W 4 um, L 14 um) with its
source at 0.85 V and its body at VSSA.

.. list-table::
   :header-rows: 1

   * - Corner
     - VT at VSB 0.85 V
     - G of one unit at VTUNE - VB = 0.40 V
     - R = (ga + gb)/(ga - gb)
   * - tt
     - 1.102 V
     - 12.4 uS
     - 3.61
   * - ss_cold
     - 1.208 V
     - 19.1 uS
     - 3.02
   * - ss_hot
     - 1.048 V
     - 8.9 uS
     - 3.95
   * - ff_hot
     - 1.009 V
     - 9.1 uS
     - 4.17

These come from a replica deck of one unit at each corner (VB 2.15 V, VTUNE 2.55 V,
terminals at 0.60 V and 0.61 V). The rule gives 1.208 + 0.85 + 0.05 = 2.108 V at ss_cold.
VB is set to 2.15 V, which leaves 92 mV of margin there. The tune bench prints the
margin measured at full swing at every corner as ``triode_mv``.

Unit device and tuning range
----------------------------

The unit device is W 10 um and L 14 um (140 um2), sized so that the typical corner tunes
near VTUNE - VB = 0.40 V for low residual square law against C = 50 pF a side (40
cap_mim_m3_1 units of 25 um). The first filter had W 4 um against 20 pF, and its first
typical tune run found VTUNE = 2.564 V. Raising C and every cell's W by 2.5 together keeps
f0 at the same VTUNE and lowers the cells' kT/C noise by 4 dB, since the cells set about 90 %
of it. The resized filter's tune bench on the schematic found VTUNE = 2.542 V at tt
(commit 51648c0), and with both integrators extracted 2.562 V at tt and 2.809 V at ss_hot
(commit da384a0).

Damping ratio Qd
----------------

Loop phase lag from the op-amps' finite bandwidth raises Q above Qd = G6/G4, so Qd was
set from typical runs of the tune bench. G3, G5 and G6 are single unit cells. G4 is
built from unit devices in series chains in each device position.

.. list-table::
   :header-rows: 1

   * - G4 as built
     - Qd (replica)
     - Q (tt)
   * - one chain of 10, tbq_opamp in the summer
     - 9.99
     - 15.3
   * - one chain of 10, tbq_opamp_summer in the summer
     - 9.99
     - 12.04
   * - two chains of 17
     - 8.49
     - 9.40
   * - chains of 17 and 18
     - 8.74
     - 9.65
   * - two chains of 18
     - 8.99
     - 9.91
   * - two chains of 18, summer cells and input pair doubled (see offset)
     - 8.99
     - 9.67
   * - chains of 18 and 19, summer cells and input pair doubled
     - 9.24
     - 9.90
   * - chains of 18 and 19, summer pair W 3200 um
     - 9.24
     - 9.71
   * - two chains of 19, summer pair W 3200 um
     - 9.49
     - 9.94
   * - chains of 18 and 21, summer pair W 3200 um
     - 9.69
     - 10.11

Chains of 18 and 21 units are used in each device position (156 devices in the damping
cell). They were kept when the unit went to W 10 um, so G4 stays ratioed to the unit, and
the resized filter's Q was 10.09 at tt on the schematic (commit 51648c0) and 9.94 to 10.35
over the four corners with both integrators extracted (commit da384a0), so no other ratio
was changed. The figures below are the 20 pF filter's. They put Q at 10.11, 10.32, 9.79 and 9.94 at tt, ss_cold, ss_hot and ff_hot, near
the middle of 9 to 11, where chains of 19 gave 9.94 at tt but less at ss_hot. The slope
dQ/dQd of about 1.0 to 1.9 shows how strongly Q depends on the op-amps' loop lag. The
last three rows ran on the summer's own branch of the design, before the integrator was
drawn. The README's results table gives Q at the four corners with the integrators
extracted.

Q budget
--------

Q is set by the cells' conductance ratio and moved by three terms: the cells' and damping
chains' own reactance, the op-amps' loop phase, and extraction. Each term below is the
step from the row above it, at tt, on the 20 pF filter.

.. list-table::
   :header-rows: 1

   * - Step
     - Q
     - Change
     - Run
   * - replica ratio, the ideal Q of the cells' conductances
     - 9.68
     -
     - tune bench figure ideal_q, schematic
   * - schematic cells and damping chains, ideal op-amps
     - 8.85
     - -8.6 %
     - a scratch copy of the schematic tune deck with each op-amp an ideal voltage-controlled
       source of gain 1e5 and no pole, search only, not kept in the project
   * - schematic op-amps
     - 10.04
     - +13.5 %
     - ``signoff sim signoff/tonebiquad.toml tune --corner tt --samples 0 --schematic``
   * - extracted integrators
     - 10.12
     - +0.7 %
     - the same without ``--schematic``

The cells' and chains' term grows with frequency. In the same scratch run the search's
first two steps gave Q 9.64 at 15.5 kHz (VTUNE 2.2 V) and 8.23 at 195 kHz (2.95 V), so the
loss is reactive, as from the damping chains acting as distributed RC lines, whose path
lags 0.060 rad at f0 in the model bench's summer run. The op-amps' term follows their
bandwidth. On the 20 pF filter, Q was run at the two crossings where the least op-amp UGB
is lowest and highest, with ``signoff sim benches/design.toml tune stab --corner
ff_hot_passives_high,fs_cold --samples 0`` on the present netlist, integrators extracted.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least and greatest op-amp UGB
     - Q
   * - ff_hot_passives_high (ff, 85 C, 3.6 V, res and cap high)
     - 34.0 and 77.1 MHz
     - 10.22
   * - fs_cold (fs, -40 C, 3.3 V)
     - 46.8 and 95.3 MHz
     - 10.08

Between these two ends Q moves by 0.14, 1.4 %, well inside 9 to 11. The ideal op-amps' run
also tuned at VTUNE 2.5458 V against 2.5502 V with the schematic op-amps, so the op-amps'
lag lowers f0 by about 1.1 % at a given VTUNE, and the cells and chains raise it by about
0.3 % over the replica's G/2piC.

Centre gain
-----------

The 1 Vpp burst of the func bench read about 4 % under the ac peak. A func run at a tenth
of the burst amplitude gave 10.744 at tt against an ac peak of 10.755, and the full burst
10.231, so 4.8 of the 4.9 % shortfall is amplitude compression of the cells at full swing,
which the high-Q loop magnifies at the peak. G3 therefore carries one damping cell in
parallel with its two unit cells (G3 = G (2 + 1/9.69)), which raises the burst gain by
5 % and puts gain_bp at 10.23, 10.17, 9.98 and 10.09 at tt, ss_cold, ss_hot and ff_hot,
where ss_hot was 9.23 before (func bench, summer's branch of the design). The README's
results table gives the gain with the integrators extracted.

Even-order cancellation
-----------------------

The Czarnul cells' crossed gates cancel the square-law term, which shows in the thd bench
(1 Vpp differential at LP, 10 kHz) of the clean-clone sign-off run on commit 11c519b
(2026-12-25), with the integrators extracted. With nominal devices HD2 lies at -114 to -121 dB, far
under HD3, and the distortion is odd order. Mismatch between the four devices of a cell
brings HD2 back.

.. list-table::
   :header-rows: 1

   * - Run
     - THD
     - HD2
     - HD3
   * - tt
     - -72.3 dB
     - -118.5 dB
     - -72.6 dB
   * - ss_cold
     - -69.1 dB
     - -121.1 dB
     - -69.3 dB
   * - ss_hot
     - -72.7 dB
     - -113.9 dB
     - -73.0 dB
   * - ff_hot
     - -72.7 dB
     - -118.2 dB
     - -73.1 dB
   * - tt, sample 1
     - -66.6 dB
     - -67.7 dB
     - -74.4 dB
   * - tt, sample 2, the worst of ten
     - -61.8 dB
     - -62.2 dB
     - -72.9 dB

Low-pass offset
---------------

In the sign-off's models the only mismatch of nfet_g5v0d10v5 and pfet_g5v0d10v5 is a
threshold shift, sigma = A/sqrt(W L) with A = 8.2 mV um for the nfet and 12.0 mV um for the
pfet, so a pair's offset falls only with its area. On the first circuit with the summer's
cells doubled, 1 mV in series with one summer input moves LP by 11.5 mV, which is
R (G3 + G4 + G5 + G6)/G5 = 3.6 x 3.1, while the band-pass integrator's input moves it by
3.8 mV and the low-pass integrator's by 0.4 mV (Design review of the architecture, section
Review of the first circuit, row C1). The 9.9 mV once given here was measured before the
summer's cells were doubled. The summer's input pair sets 91% of the variance. With the
op-amps' mismatch switched off in the cell netlists and the cells' mismatch left on, LP
stayed within 0.1 mV, so the Czarnul cells add next to nothing. The attempts below
were each run with ``signoff sim signoff/tonebiquad.toml offset --corner tt`` (30 samples)
and the stab and tune benches at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Attempt
     - sigma of LP
     - 3 sigma range
     - least DM margin at tt
   * - first cut, after the operating point fix
     - 9.23 mV
     - -29.0 to 26.4 mV
     - 65.3 deg
   * - 1: summer input pair doubled to W 800 um, L 1.5 um
     - 6.62 mV
     - -20.8 to 19.0 mV
     - 54.7 deg
   * - 2: as 1, with VB lowered to 2.10 V for a smaller R
     - 6.17 mV
     - -19.3 to 17.7 mV
     - not run (triode margin at ss_cold fell to 61 mV)
   * - 3: as 1, with every summer cell doubled, so its input pole moves back up
     - 7.05 mV
     - -21.8 to 20.5 mV
     - 63.1 deg

Attempt 3 doubled the cells to win back the summer's phase margin. The next three
attempts instead enlarged the summer's input pair by W to four times its area, 4800 um2 a
side at L 1.5 um, and paid its gate capacitance back inside the summer loop with the
nulling resistor (res_high_po W 1.41 um, L 35.7 um, about 8.5 kohm, which puts the zero
near the crossover against the pole of the pair's gate capacitance and the summer's input
network), a second stage of 800 uA a side and a Miller capacitor of two 25.5 um squares.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Attempt
     - sigma of LP
     - 3 sigma range
     - least DM margin at tt
   * - 4: pair W 3200 um, nulling resistor, 800 uA second stage, CMFB loads from a 2:1 mirror
     - 3.51 mV
     - -10.3 to 10.8 mV
     - 55.0 deg at ff_hot
   * - 5: as 4 with Q and the gain centred
     - 3.60 mV
     - -11.0 to 10.6 mV
     - 64.3 deg
   * - 6: as 5 on the drawn integrator and the bias changes, CMFB loads from a 1:1 mirror
     - 4.33 mV
     - -12.9 to 13.1 mV
     - 63.1 deg

Attempts 4 and 5 ran on the summer's branch of the design, before the integrator was drawn
and before the common-mode reference and the integrator op-amp's CMFB changed. Their 2:1
CMFB mirror halved the summer's static CMFB gain, and its output common mode spread -103 to
+90 mV from BP's over ten tune samples, which cost one sample its triode margin. Attempt 6
runs the summer's CMFB loads from a 1:1 mirror of W 288 um, L 6 um devices and is the
design as it stands. Its row comes from the offset bench of ``signoff run
signoff/tonebiquad.toml`` with the integrators extracted, and meets the 15 mV row with
1.9 mV to spare, though not the 12 mV aimed at. Its sigma is 0.7 mV above attempt 5's.
Which of the changes since adds that variance was not run apart.

Common-mode reference
---------------------

VCM is 7 of 25 equal res_high_po units (W 0.35 um, L 80 um, about 80 kohm each) of the
gated cell bias VB_I, so it follows neither the reference current nor the poly sheet. The
divider draws about 1 uA from VB through the bench's 10 kohm, so VB_I sits 12 mV under the
pin, which the tune bench's triode margin includes. The first circuit's VCM, a degenerated
PMOS source into 88 squares of res_high_po, moved with both.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCM, first circuit
     - VCM, divider
   * - tt
     - 0.590 V
     - 0.5986 V
   * - ss_cold
     - 0.584 V
     - 0.5989 V
   * - ss_hot
     - 0.681 V
     - 0.5990 V
   * - ff_hot
     - 0.580 V
     - 0.5982 V

The divider's column comes from ``signoff sim signoff/tonebiquad.toml offset --corner
tt,ss_cold,ss_hot,ff_hot --samples 0``, the first circuit's from the design review (Design
review of the architecture, section Review of the first circuit, row C3). Over the 30
offset samples at tt, sigma(VCM) is 0.70 mV, against 19.5 mV before.

The outputs' common mode then still spread more than VCM, because each op-amp's CMFB must
absorb any mismatch between its PMOS tail current and its fixed NMOS loads, and the
differential-difference pair turns that current into a common-mode error. The bias cell's
single PMOS diode (W 10 um, L 1 um, sigma(VT) 3.8 mV) moved every tail at once, which
showed as a correlation of 0.7 to 0.8 between the three outputs' common modes. Four diode
units narrowed the spread. Both rows come from ``signoff sim signoff/tonebiquad.toml offset
--corner tt --samples 30``. With one unit, sample 13 stopped on the offset bench's guard
(an output 55 mV from VCM) and the row holds the other 29.

.. list-table::
   :header-rows: 1

   * - Sigma of output common mode less VCM at tt
     - HP
     - BP
     - LP
   * - one PMOS diode unit in the bias cell
     - 17.6 mV
     - 11.3 mV
     - 10.8 mV
   * - four units
     - 12.8 mV
     - 8.8 mV
     - 7.8 mV

Common-mode feedback
--------------------

The differential-difference pair's PMOS sense devices must stay saturated while each
output swings VCM +- 0.25 V, which needs the least sense gate voltage plus the PMOS
threshold above their drain, the gate of the CMFB share of the first-stage loads. In the
first circuit that gate sat at 1.33 V, so at ff_hot the sense devices left saturation by
up to 165 mV at full swing. The CMFB share of the loads, its diode and the dump diode of
the reference devices now run at low current density, so the cmfb node sits at 0.8 to 1.0
V, while the fixed share on VBN stays long and in strong inversion for offset. In the
integrator op-amp they are W 96 um, L 4 um at 40 uA, with the sense and reference devices
at L 2 um, and in the summer W 288 um, L 6 um at 40 uA, with its sense and reference
devices at W 15 um L 2 um. A 2:1 mirror from the summer's
diode to its loads, tried first, kept the margin but halved the CMFB's static gain and
doubled the output common-mode spread under mismatch, so both op-amps use 1:1 mirrors.
``make margins`` gives the least margin of every op-amp device at full swing, with VCM
raised by its 3 sigma of 2.1 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Summer
     - Band-pass integrator
     - Low-pass integrator
     - Least CMFB sense device
     - Triode margin
     - VCM raised
   * - tt
     - 193.2 mV
     - 190.6 mV
     - 192.4 mV
     - 452.5 mV
     - 185.4 mV
     - 0.6007 V
   * - ss_cold
     - 180.0 mV
     - 209.2 mV
     - 209.4 mV
     - 540.2 mV
     - 74.7 mV
     - 0.6011 V
   * - ss_hot
     - 98.6 mV
     - 159.8 mV
     - 162.2 mV
     - 420.1 mV
     - 241.0 mV
     - 0.6014 V
   * - ff_hot
     - 164.5 mV
     - 162.8 mV
     - 164.6 mV
     - 373.4 mV
     - 283.6 mV
     - 0.6001 V

The table comes from ``make margins`` on the resized filter, commit 1ffd36b
(2026-12-26). The op-amp columns hold each op-amp's least saturation margin, VDS - VDSAT
of the device with the least, over the transient. In the integrators that device is a
second-stage driver at the bottom of the output swing. In the summer it is the CMFB tail
cascode at ss_cold and ss_hot, since the sense and reference devices now run at W 15 um
L 2 um (overdrive about 0.45 V) to stay linear at full swing, where W 20 um L 1 um let
HP's common mode move 44 to 181 mVpp (design review, row D13). At W 10 um L 2 um that cascode left saturation by
1.1 mV at ss_hot (failure log). The triode nulling devices are left out, since
they are meant to be in triode. The CMFB sense column holds the least of the six sense
devices. The table is printed by ``make margins`` (with ``benches/collect.py``), which
runs the tune bench's full-swing transient with ``signoff sim --schematic`` at the four
corners, and the CMFB sense column is read from the same runs' logs. The runs swing each output
VCM +- 0.25 V. A swing of VCM +- 0.3 V lowers a sense device's gate by 50 mV more, which
the least sense margin, 373.4 mV at ff_hot, holds with room to spare. That wider swing was
not run.

Compensation
------------

The Miller capacitors are repeated cap_mim_m3_1 units (four 23 um squares a side in the
integrator op-amp, two 25.5 um squares in the summer). No res_high_po length served the
integrator op-amp at every corner: L 3.97 um gave 35.3 MHz at ss_hot with res and cap low,
L 4.5 um a low-pass integrator margin of 41.9 deg at ss_cold, and L 5 and 6 um 51.8 and
39.4 deg at ff_hot with res and cap high. Its nulling resistors are therefore NMOS devices
in triode (W 64 um, L 2 um, about 1.2 kohm at tt), whose gate comes from a replica of the
second-stage drivers' VGS, so the zero follows the drivers' gm (gm2 Ron 4.6 to 5.0 at tt,
ss_hot and ff_hot) rather than the poly sheet. The summer keeps a res_high_po of W 1.41 um,
L 35.7 um.

The integrators' UGB and margins below come from the stab bench with the estimates that
the drawn integrator's extraction later replaced (150 fF a side on the first-stage
outputs, 60 fF on the outputs, 50 fF on the tail) in a scratch copy, the summer's with its
committed estimates. The lowest UGB on the schematic is 38.2 MHz, at ff_hot with res and cap
high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Integrators, pm_dm
     - Integrators, ugb
     - Integrators, pm_cm
     - Summer, pm_dm
     - Summer, ugb
   * - tt
     - 65.7 / 63.7 deg
     - 43.5 / 47.4 MHz
     - 78.2 / 78.9 deg
     - 64.3 deg
     - 81.4 MHz
   * - ss_cold
     - 71.2 / 68.4 deg
     - 51.7 / 57.3 MHz
     - 80.0 / 80.7 deg
     - 69.9 deg
     - 97.9 MHz
   * - ss_hot
     - 65.7 / 62.4 deg
     - 41.9 / 45.5 MHz
     - 80.1 / 80.8 deg
     - 60.9 deg
     - 76.8 MHz
   * - ff_hot
     - 60.0 / 58.2 deg
     - 39.7 / 43.0 MHz
     - 75.9 / 76.8 deg
     - 56.5 deg
     - 70.9 MHz
   * - ss_hot, res and cap low
     - 58.5 / 55.6 deg
     - 42.3 / 45.8 MHz
     - 76.7 / 77.5 deg
     - 54.9 deg
     - 71.2 MHz
   * - ss_cold, res and cap low
     - 62.7 / 60.3 deg
     - 53.1 / 58.5 MHz
     - 76.9 / 77.8 deg
     - 65.6 deg
     - 90.6 MHz
   * - ff_hot, res and cap high
     - 68.9 / 67.1 deg
     - 38.2 / 41.4 MHz
     - 79.3 / 80.0 deg
     - 62.4 deg
     - 76.4 MHz

Integrator figures are band-pass / low-pass. These were run on each op-amp's own branch of
the design, the summer's with its 2:1 CMFB mirror, before the two were joined. The drawn
integrator's extraction costs 13 to 15 % of its UGB against its schematic (loop bench,
38.9 MHz extracted and 44.8 MHz schematic at tt, 35.8 and 41.1 MHz at ff_hot), mostly from
the wiring on the virtual grounds. The in-place figures of the joined design are in the
README's table.

Op-amps on the wider cells
--------------------------

With C at 50 pF a side and the unit cell W 10 um, each op-amp drives cells of 2.5 times
the conductance, and the band-pass integrator's output also carries the damping chains,
whose first devices present their channel capacitance at the crossover. On the schematic
(``signoff sim benches/design.toml stab --corner ss_hot,ff_hot --schematic --samples 0``,
each variant a scratch copy of commit 6ef9291 with the op-amp lines changed, no wire
estimates on the integrators) the first sizes and the variants tried gave:

.. list-table::
   :header-rows: 1

   * - Integrator op-amp
     - UGB band / low, ss_hot
     - PM band / low, ss_hot
     - UGB band / low, ff_hot
     - PM band / low, ff_hot
     - DC gain low, ff_hot
   * - drivers W 384 L 2, four Miller units (as before)
     - 33.9 / 42.0 MHz
     - 71.3 / 65.4 deg
     - 34.1 / 40.5 MHz
     - 62.3 / 59.2 deg
     - 68.4 dB
   * - three Miller units
     - 36.1 / 43.2 MHz
     - 59.6 / 54.6 deg
     - 37.0 / 43.0 MHz
     - 50.6 / 46.9 deg
     - 68.4 dB
   * - three units, drivers W 576 L 2
     - 32.7 / 38.2 MHz
     - 57.1 / 54.6 deg
     - 35.0 / 40.1 MHz
     - 47.3 / 44.6 deg
     - 70.2 dB
   * - three units, tail 240 uA
     - 36.7 / 46.2 MHz
     - 59.6 / 53.8 deg
     - 37.5 / 45.2 MHz
     - 51.3 / 48.2 deg
     - 62.1 dB
   * - drivers W 288 L 1.5
     - 37.2 / 46.9 MHz
     - 78.8 / 73.6 deg
     - 36.7 / 43.7 MHz
     - 69.2 / 67.4 deg
     - 68.4 dB
   * - drivers W 384 L 1.5
     - 33.3 / 40.4 MHz
     - 78.3 / 77.1 deg
     - 35.3 / 41.0 MHz
     - 67.3 / 66.6 deg
     - 69.7 dB
   * - drivers W 288 L 1, replica W 5.6 L 1
     - 47.5 / 62.1 MHz
     - 84.7 / 76.6 deg
     - 47.3 / 58.3 MHz
     - 76.8 / 73.1 deg
     - 69.9 dB
   * - the same with three Miller units
     - 50.8 / 63.1 MHz
     - 72.9 / 66.5 deg
     - 52.0 / 61.8 MHz
     - 64.2 / 60.4 deg
     - 69.9 dB

Fewer Miller units bought bandwidth with margin, and more driver width or tail current
lowered the second pole or the first stage's gain. The drivers' gate area on the first
stage's output set the second pole, so the drivers went to L 1 um at W 336 um (1.5 uA/um,
with the nulling devices' replica at the same density, W 6.6 um L 1 um), which keeps four
Miller units. The summer's DC gain was 68.8 dB at ff_hot, set by its second stage into the
cells' lower resistance, and its drivers went from W 800 um to W 1200 um for gm/ID, which
gave 70.3 dB there with a margin of 66.1 degrees. The chosen sizes on the schematic,
commit 51648c0 (``signoff sim benches/design.toml stab --corner tt,ss_cold,ss_hot,ff_hot
--schematic --samples 0``):

.. list-table::
   :header-rows: 1

   * - Corner
     - UGB summer / band / low
     - PM dm summer / band / low
     - PM cm, least
     - DC gain summer / band / low
   * - tt
     - 102.7 / 53.5 / 68.9 MHz
     - 70.6 / 81.8 / 75.8 deg
     - 71.1 deg
     - 71.9 / 76.2 / 72.3 dB
   * - ss_cold
     - 124.2 / 61.8 / 83.5 MHz
     - 66.9 / 87.4 / 79.4 deg
     - 73.6 deg
     - 73.4 / 78.1 / 74.1 dB
   * - ss_hot
     - 97.4 / 51.9 / 67.8 MHz
     - 60.3 / 82.1 / 70.8 deg
     - 72.6 deg
     - 70.7 / 74.8 / 70.7 dB
   * - ff_hot
     - 88.8 / 50.1 / 62.4 MHz
     - 66.1 / 75.9 / 70.7 deg
     - 68.8 deg
     - 70.3 / 74.2 / 70.5 dB

The figures with the integrators extracted are in the README's results table.

Open-loop gain in place
-----------------------

The stab bench reads each op-amp's DC gain in place as its differential output over the
differential voltage at its own input pins at 1 Hz. On the schematic at tt before the
op-amp changes it gave 75.5 dB for the summer, 81.2 dB for the band-pass integrator and
77.4 dB for the low-pass integrator. A finite gain A makes each integrator lossy with a
quality factor of A/R, R being the cells' (ga + gb)/(ga - gb) of about 3.6, so Q falls
from Q0 to 1/(1/Q0 + R/A1 + R/A2): 10 becomes 9.92, a cost of 0.08. The figure that the
bench printed before, a0_db, is read at 25 to 30 kHz above the dominant pole and is not the
DC gain.

Operating points
----------------

When gmin and source stepping both fail, ngspice takes the end of a 10 us transient as the
operating point and says so only in a note, although the biquad rings down over some
32 us. Every bench therefore runs ``optran 1 1 1 0 10u 0`` first, which keeps Newton,
gmin and source stepping and removes the transient fallback, so a failed operating point
aborts the analysis and the bench stops with an error. The nodesets are solved by
``make nodeset`` from the netlist that the sign-off simulates, and a test fails when a
nodeset names a net that the netlist lacks, lacks one that it has, or lies 10 mV or more
from the operating point of today's netlist.

The offset bench at ff_hot, run sample by sample with the sign-off's seeds on the first
circuit (the netlist and nodesets before these changes), shows the failure and the fix.

.. list-table::
   :header-rows: 1

   * - Sample at ff_hot
     - First circuit, fallback on
     - First circuit, fallback off
     - Present circuit and nodesets
   * - 6
     - fell back, -27.2 mV
     - bench stops (ac aborted)
     - converges, 5.7 mV
   * - 28
     - fell back, -40.9 mV
     - bench stops (ac aborted)
     - converges, -3.8 mV
   * - 29
     - fell back, 4.3 mV
     - bench stops (ac aborted)
     - converges, -1.2 mV

The other 27 samples of the first circuit converged without the fallback. The present
circuit's column was run after the common-mode changes below. Before the bias cell's PMOS
diode was enlarged, samples 6 and 28 converged too, but the offset bench stopped on its own
guard, which refuses a figure from an output more than 50 mV from VCM: their high-pass
common mode sat 53 and 57 mV under VCM.

Start-up
--------

BIAS_EN enables the bias cell and the three op-amps together, and RUN, N1 clock cycles
later, only opens the integrators' capacitor shorts through their RESET pin. Between the
two each integrator runs as a follower with its capacitors shorted. Each op-amp holds its
cascode gate at VSSA in power-down (an nfet of W 1 um, L 0.5 um on EN_B), so VBPC starts
low and rises through the bias cell's diode. The wakeup bench fails when any output
leaves VCM +- 0.6 V after RUN rises, in either of its cases, and prints the least and
greatest output after RUN.

The latch that every start showed before (every output at VDDA for 1 to 3.5 us, about
2 us after RUN) began with charge sharing on the shared bias lines: RUN closed the op-amps'
local bias switches, whose nodes were held at the rails, onto VBP, VBPC and VBN. VBPC rose
to 3.14 V and cut off the cascode of the bias cell's VBP diode, the VBP sink then pulled
VBP to 0.10 V, every PMOS source turned fully on, and the outputs, followed by the virtual
grounds through the capacitors, cut off the PMOS input pairs and held there. The trials
that led to the present start are in the failure log. These come from the wakeup bench
on the merged start-up change, with the integrators extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - t_wake_us
     - zero input
     - 15 mV case
     - outputs after RUN
     - outputs before RUN
   * - tt
     - 75.19
     - 9.79
     - 75.19
     - 0.570 to 0.610 V
     - 0.00 to 1.64 V
   * - ss_cold
     - 77.29
     - 11.97
     - 77.29
     - 0.546 to 0.611 V
     - 0.00 to 1.58 V
   * - ss_hot
     - 75.17
     - 14.98
     - 75.17
     - 0.489 to 0.609 V
     - 0.00 to 1.17 V
   * - ff_hot
     - 75.07
     - 9.75
     - 75.07
     - 0.571 to 0.609 V
     - 0.00 to 2.14 V

Before the change the same bench read 79.45 us at tt and 31.41 us with zero input, with
BP and LP at 3.28 V after RUN, and the new check fails that circuit at tt ("hpp reaches
2.42 V at 16.31 us"). The zero-input case now settles in 10 to 15 us, since the
integrators start from VCM with empty capacitors, while the 15 mV case stays the Q 10
ring-down. VCM stays within 0.589 to 0.607 V after RUN at every corner. Before RUN the
outputs settle within VCM +- 0.1 V by 11.4 to 13.1 us, except at ss_hot, where the summer's
output sits at VSSA from 9 to 13.5 us and reaches 0.48 V only 0.5 us before RUN, so
N1 = 8 leaves no margin there. The start at BIAS_EN also lifts every output to 1.2 to
2.1 V for about 0.3 us, with the capacitors shorted. The op-amps now draw their current
8 us earlier in each wake-up. Power-down current rises by about 0.9 nA at ff_hot, since
each PMOS branch now leaks through one off device instead of two (supply bench, ff_hot,
5.16 nA against 4.25 nA).

The window's low edge lies at VSSA while VCM is 0.60 V, so an output held at VSSA after
RUN is caught only by the final common-mode check or when VCM sits above 0.60 V.

Start damping
-------------

The table above was the wake-up of the 20 pF filter, whose 15 mV case rang down at Q 10
(2Q/w0 = 32 us). The filter now spoils its Q at the start: DAMP from the control logic
rises with BIAS_EN and falls N3 = 16 cycles after RUN, and while it is high a pair of unit
cells, crossed like G4, joins the damping cell in the summer. That gives Qd = G6/(G4 + 2G)
= 2/2.21, about 0.9, and a settling time constant near 3 us. Their gates are joined to
VTUNE_I and VB_I by pfets, since those nets sit 2.2 to 2.9 V up, and pulled to VSSA by
W 0.42 um L 8 um nfets, which ramp the cells off over about 0.3 us, so their channel
charge leaves both terminals alike. When DAMP falls, LP has settled near its final value,
BP is near zero, and the Q 10 loop has little left to ring down. The model's block run
measures the pair's weight with DAMP_B low (weight_damp, 0.999 of G6 at tt), and the
model damps its start by it.

On the schematic (``signoff sim benches/design.toml wakeup --corner tt,ss_hot --schematic
--samples 0`` on commit 51648c0 with the damping logic built from a scratch copy of the
RTL that matched the later one in its outputs), the wake-up was 10.9 us with zero input
and 15.2 us with the 15 mV case at tt, and 17.1 us in both cases at ss_hot, with every
output within 0.33 to 0.61 V after RUN. The sign-off's figures at the four corners are in
the datasheet. N1 stays 8, since at ss_hot the summer's output reached VCM only 0.5 us
before RUN (above), and READY now comes N2 = 32 cycles after RUN, 42 us after the release.

Reference current
-----------------

The op-amps' currents follow IREF, while VCM and the cells' gates do not. The resized
filter was run at IREF 4 and 6 uA (5 uA +- 20 %) at ss_cold, ss_hot, ff_hot and the two fs
crossings, with the integrators extracted and no mismatch (``signoff sim
benches/design.toml tune stab thd --corner ss_cold,ss_hot,ff_hot,fs_cold,fs_hot --samples 0
--at reference_current=4u,6u`` on commit 4ff8df9, 2026-12-26). Every row of those benches
is met in all ten runs. The op-amp columns hold the least of the three op-amps.

.. list-table::
   :header-rows: 1

   * - Corner, IREF
     - vtune_v
     - q
     - thd_db
     - triode_mv
     - least pm_dm
     - least ugb
     - least DC gain
   * - ss_cold, 4 uA
     - 2.443
     - 10.64
     - -69.6
     - 79.9
     - 74.0 deg
     - 40.3 MHz
     - 72.2 dB
   * - ss_cold, 6 uA
     - 2.442
     - 10.16
     - -69.0
     - 78.7
     - 56.2 deg
     - 57.4 MHz
     - 74.2 dB
   * - ss_hot, 4 uA
     - 2.810
     - 10.41
     - -74.4
     - 246.4
     - 67.0 deg
     - 32.4 MHz
     - 69.6 dB
   * - ss_hot, 6 uA
     - 2.808
     - 9.89
     - -75.0
     - 246.0
     - 50.2 deg
     - 46.4 MHz
     - 70.7 dB
   * - ff_hot, 4 uA
     - 2.658
     - 10.23
     - -74.4
     - 284.6
     - 66.7 deg
     - 33.2 MHz
     - 69.3 dB
   * - ff_hot, 6 uA
     - 2.657
     - 9.75
     - -75.1
     - 285.0
     - 64.1 deg
     - 45.8 MHz
     - 70.5 dB
   * - fs_cold, 4 uA
     - 2.408
     - 10.37
     - -70.0
     - 56.9
     - 74.8 deg
     - 42.0 MHz
     - 72.2 dB
   * - fs_cold, 6 uA
     - 2.407
     - 9.95
     - -73.7
     - 56.5
     - 65.5 deg
     - 58.2 MHz
     - 73.9 dB
   * - fs_hot, 4 uA
     - 2.732
     - 10.14
     - -75.7
     - 225.4
     - 67.9 deg
     - 33.3 MHz
     - 69.1 dB
   * - fs_hot, 6 uA
     - 2.730
     - 9.68
     - -77.7
     - 228.9
     - 59.6 deg
     - 46.8 MHz
     - 70.1 dB

At 4 uA the least UGB falls to 32.4 MHz at ss_hot, under the 35 MHz aim though above the
30 MHz row, and the summer's DC gain to 69.1 to 69.6 dB at the hot corners, under the 70 dB
aim. At 6 uA the least margin is 50.2 degrees at ss_hot. Q moves by about -0.5 from 4 to
6 uA, as the op-amps' lag falls with their bandwidth. The offset, wake-up, supply, function
and PSRR benches and the mismatch samples were not run at these currents. The 20 pF filter
held the same rows at 4.5 and 5.5 uA at tt.

Crossings
---------

The lock holds four corners. ``make crossings`` runs the tune, stab and thd benches once,
with no mismatch, at the crossings that the specification's ranges allow and the lock does
not hold, and the supply bench at the two crossings of VDDA and VCCD. Its corners are
defined in ``benches/design.toml``, and the integrators run extracted as in the sign-off.
Every row that these benches give is met at every crossing, so no corner was added to the
sign-off and none is pending. On the resized filter (the two ``signoff sim`` runs of ``make
crossings``, run by hand with ``-j 5`` and ``-j 2``, commit 4ff8df9, 2026-12-26) the least margins are the
triode margin at fs_cold, 56.5 mV, and the UGB at ff_hot with res and cap high, 36.6 MHz.
The least in-place DC gain is 69.8 dB, the summer's at ff_hot with res and cap high, under
the 70 dB aim. The op-amp columns hold the least of the three op-amps. The supply bench
takes i_pd at 85 C and 3.6 V, as its row says, and i_active at the crossing's own supply.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature, VDDA, passives
     - vtune_v
     - triode_mv
     - q
     - thd_db
     - pm_dm_deg
     - pm_cm_deg
     - ugb_mhz
     - i_active, i_pd
   * - ss_cold_high
     - ss, -40 C, 3.6 V, res and cap high
     - 2.442
     - 87.9
     - 10.29
     - -71.5
     - 62.2
     - 77.2
     - 46.8
     - 5.13 mA, 2.6 nA
   * - ff_hot_low
     - ff, 85 C, 3.0 V, res and cap low
     - 2.657
     - 280.5
     - 9.96
     - -75.0
     - 65.5
     - 71.7
     - 41.0
     - 4.77 mA, 6.2 nA
   * - ff_cold
     - ff, -40 C, 3.6 V, res and cap low
     - 2.374
     - 123.5
     - 10.29
     - -68.8
     - 72.6
     - 73.8
     - 50.1
     - not run
   * - sf_cold
     - sf, -40 C, 3.3 V
     - 2.407
     - 133.3
     - 10.51
     - -63.7
     - 77.7
     - 75.5
     - 46.3
     - not run
   * - sf_hot
     - sf, 85 C, 3.3 V
     - 2.730
     - 296.3
     - 10.18
     - -73.7
     - 69.0
     - 73.7
     - 37.5
     - not run
   * - fs_cold
     - fs, -40 C, 3.3 V
     - 2.408
     - 56.5
     - 10.12
     - -72.3
     - 70.7
     - 75.6
     - 50.5
     - not run
   * - fs_hot
     - fs, 85 C, 3.3 V
     - 2.731
     - 227.1
     - 9.86
     - -77.0
     - 64.0
     - 73.9
     - 40.4
     - not run
   * - ss_hot_passives_low
     - ss, 85 C, 3.0 V, res and cap low
     - 2.661
     - 243.6
     - 9.79
     - -76.2
     - 63.7
     - 71.2
     - 42.1
     - not run
   * - ff_hot_passives_high
     - ff, 85 C, 3.6 V, res and cap high
     - 2.803
     - 286.9
     - 10.23
     - -73.5
     - 61.8
     - 75.8
     - 36.6
     - not run


Capacitor extraction
--------------------

The drawn integrator's capacitance is larger in extraction than the kit model of its
devices gives. An unpowered integrator in the tune bench, with its outputs driven in
antiphase and its virtual grounds held, reads 52.97 pF a side extracted against 50.58 pF
on the schematic at tt (``benches/common/replica.spice``, commits da384a0 and 51648c0),
4.7 % more. Forty units of 55.3 fF, 2.21 pF, make up 4.4 % of it, and the wiring the rest.
The 20 pF filter read 21.13 against 20.22 pF.

Four cap_mim_m3_1 units of 15, 20, 25 and 30 um, each drawn alone by the kit's generator
and extracted by Magic with no threshold on coupling capacitance, carried 20.56, 35.84,
55.32 and 78.99 fF between their plates beside the device itself. A least-squares fit to
the metal4 area and perimeter of each top-plate node, as the extraction reports them,
gives 84.03 aF/um2 and 44.9 aF/um with residuals under 0.1 aF. The first is exactly the
tech file's metal4-over-metal3 overlap. The tech file orders the MIM plane after every
metal plane, so in extraction the top plate does not shield the metal4 strap from the
metal3 bottom plate, while in silicon the top plate lies between them at the strap's
potential. This confirms the cause named in Scripted layout with Magic on this kit
(section MIM capacitance in extraction): the term is an artefact of the extraction, and
silicon does not have it.

Its effect on the 20 pF filter as simulated, at tt, from ``signoff sim signoff/tonebiquad.toml
tune --corner tt --samples 0`` with and without ``--schematic``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic integrators
     - Extracted integrators
   * - C a side, from the replica
     - 20.22 pF
     - 21.13 pF
   * - tuned VTUNE
     - 2.5502 V
     - 2.5693 V
   * - Q
     - 10.04
     - 10.12
   * - ideal f0 at the tuned VTUNE, replica G over replica C
     - 100.82 kHz
     - 100.82 kHz

At a fixed VTUNE the extracted filter runs 4.3 % slow, and the search pays it back with
19 mV more VTUNE. The resized filter tuned at 2.5422 V on the schematic and 2.5619 V
extracted at tt, with Q 10.09 and 10.15. Since the ideal biquad takes C from the netlist simulated, the 0.8 %
between the tuned and the ideal f0 is the same in both columns. It is the op-amps' lag
less the cells' own term (see Q budget). A capacitor ratio drawn from the same unit with the same strap carries the
term in both of its parts and keeps its value in extraction, which follows from the fit
above and was not simulated. A drawn array against a schematic one would be 4.4 % off.
Nothing in the design was changed for the term, and the sign-off's figures carry it.

Noise
-----

The noise bench (``benches/noise.sp``) tunes the filter, runs ``.noise`` at the band-pass
differential output from 1 to 200 kHz, and then checks one unit cell and one divider
resistor of the bias cell alone, every terminal held at 0.6 V, against 4kT times their
conductance. At Vds = 0 physics gives exactly that, and the poly resistor reads it. The
kit's triode nfet_g5v0d10v5 reads less, so the bench corrects the cells' share of the
output noise by that ratio. It finds the cells' devices as those whose gate lies on the
filter's VTUNE_I or VB_I net, in the extracted integrators too, and fails when the ratio
is not a number or lies outside 0.6 to 1.05.

The ideal biquad beside it has the replica cells' G, the capacitors' C, noiseless op-amps,
and at each virtual ground the thermal noise 4kT(ga + gb) of the cells that it sums. Its
figure leaves out the op-amps.

The noise part of the model bench in the sign-off run gives, at each corner:

.. include:: run_figures.rst
   :start-after: .. noise
   :end-before: .. end of noise

The 1 kohm source resistors add 4.7 uVrms a side to the simulated figure. The level shifters'
fully-on devices read nan noise and ngspice leaves them out of its total. They only
reach BP through the enable lines.

Model
-----

``model/tonebiquad_model.sv`` is the KHN state equations at a fixed 10 ns step. At the
summer's virtual ground the currents of the input, BP and LP cells, each through the
cell's curve v (1 + k2 v + k3 v^2 + k4 v^3 + k5 v^4), balance the current of its G6 cells,
and the model finds HP as the inverse of that curve by two Newton steps from the last
step's answer, since G6 sits in the feedback. Each integrator integrates its input
through the same curve at its unity-gain frequency after its excess delay. Each op-amp's
input offset enters at its own virtual ground, the input common-mode term at the summer,
and every output clips at its limit. The states stay at zero until the control logic's
RUN and then for startup_s.

The model bench (``benches/model.py``) takes the parameters at the corner from the blocks
alone (``benches/model_blocks.sp``, ``benches/model_start.sp``), each loaded as in the
filter and placed first in the netlist in the filter's device order, so that a mismatch
sample draws each device as it does in the filter.

.. list-table::
   :header-rows: 1

   * - Parameter
     - From
   * - unity_band_hz, unity_low_hz, excess_band_s, excess_low_s
     - each extracted integrator alone at the filter's f0, with a 1e6 H choke across its
       capacitors that gives it an operating point and nothing at 100 kHz; the summer's
       lag on its LP path is added to the band-pass integrator's delay, where it acts in
       the loop
   * - weight_input, weight_band, weight_low
     - the summer alone, each input driven in turn at f0
   * - offset_summer_v, offset_band_v, offset_low_v
     - each block's output at its operating point with its input at VCM, over its noise
       gain
   * - offset_input_v
     - the summer's output with its input at the benches' 0.6 V less that with its input
       at VCM
   * - cell_k2_per_v to cell_k5_per_v4
     - one unit cell swept over +-1 V differential into 0.6 V, a fifth-order fit; with no
       mismatch the even orders are numerical and set to 0
   * - limit_hp_v
     - the summer swept at dc until its lower side stops under 0.1 V
   * - limit_bp_v, limit_lp_v
     - each integrator driven for half a period of a 100 kHz tone each way, twice VCM less
       its lower side's least voltage
   * - startup_s
     - the blocks with the bias on and RUN at 1 us, until every output common mode stays
       within 10 mV of where it ends

A lone integrator swept at dc latches with both outputs at VDDA once its differential
output passes about 0.72 V at tt, where its lower side is still at 0.23 V: its common-mode
sense runs out and the common-mode loop folds. The filter at f0 swings much further, since
the common-mode loop is too slow to fold within a half period, so the sweep cannot give
the integrators' limit. Half a period of a tone from rest drives the lower side to 0.04 V,
where it stops, while the upper side goes on to 1.76 V. These figures come from a copy of
the tt blocks deck of the model bench, run once by hand with the sweep in 5 mV steps and
the tone added. The model clips each integrator at twice VCM less that least voltage and
the summer at its dc limit, both in the table below.

The model's Q is also the project row model_q, from a short bench
(``benches/model.py q``) of the blocks that Q needs and the model, with no search of the
whole filter. The bench takes the blocks and the model at 2.6 V from the whole filter's
operating point there, estimates the tuned VTUNE from the model's f0 by the search's own
rule (f0 about proportional to VTUNE - 2.13 V, at most 2.95 V), and takes the model's Q
again at that VTUNE. With the summer's LP cell missing the whole filter's f0 falls out of
the tuning range at ss_hot, so a bench that searched would stop with no figure. At ss_cold
and ss_hot the estimate lands at 2.451 and 2.820 V against the search's 2.45 and 2.825 V,
and the model's Q is 10.34 and 10.10 there. With the fault at ss_hot it reaches 2.95 V,
and the model's Q is 6.70. These come from ``signoff sim signoff/tonebiquad.toml model_q``
on the tree of commit ee08edb (2026-12-26), the fault's in a scratch copy with its patch applied.

The model's figures beside the transistors' rows at each corner of the sign-off run:

.. include:: run_figures.rst
   :start-after: .. model
   :end-before: .. end of model

``make model_offset`` runs the offset bench and the model bench on the same five
fixed-seed mismatch samples at tt (seed 1) and sets the two LP offsets side by side. In
each sample the model's offset is each op-amp's input offset from the lone blocks of
that sample times its gain to LP, with the input common-mode term.

.. list-table::
   :header-rows: 1

   * - Sample
     - offset bench, mV
     - model, mV
     - summer, input, band, low parts of the model's, mV
     - model's HD2 at the thd point, dB
     - model's wake-up, us
   * - 1
     - -0.519
     - 0.742
     - 1.27, 0.002, -0.670, 0.140
     - -92.2
     - 78.1
   * - 2
     - -0.507
     - -1.229
     - -1.533, 0.002, 0.233, 0.069
     - -92.4
     - 80.5
   * - 3
     - -4.339
     - -2.199
     - -1.362, -0.006, -0.832, 0.002
     - -89.6
     - 80.4
   * - 4
     - 3.629
     - 2.520
     - 2.061, -0.003, 0.443, 0.019
     - -82.0
     - 72.8
   * - 5
     - 3.744
     - 5.144
     - 5.729, -0.005, -0.618, 0.038
     - -85.8
     - 65.6

These come from ``make model_offset`` on a clean clone of commit 6771c6c (2026-12-26).
The model's offset follows the transistors' in sign in four of the five samples and lies
0.7 to 2.1 mV from it; in the first sample, where both are small, the signs differ. The
summer's op-amp gives most of it. The difference was not traced further. The lone blocks
see their inputs at VCM, where in the filter each sees the previous output's own offset,
which may account for part of it. The model's HD2, which comes from the one lone cell's mismatch in the
sample, and its wake-up, which follows the offset case's ring-down, move with each
sample; with no mismatch the model has no HD2 and says so. A mismatch sample measures no
output limits, since the integrators' tone stalled in three of five samples, so it gives
no dynamic range.

The model's Q and wake-up follow the transistors' closely at every corner, and its
wake-up is the sequence's 10 us plus the ring-down of the bench's offset case, as the
wakeup bench measures it. Its LP THD follows the cell's fitted curve alone and leaves out
the op-amps' own distortion: it lies under the transistors' at tt and at the hot corners,
and above at ss_cold, where the cell's cubic term is largest. The dynamic range is the
model's BP level at 1 % THD over the integrated BP
noise with the cells corrected; the transistors' is in Dynamic range below.

Dynamic range
-------------

The specification's dynamic range is BP's level at 1 % THD over the integrated BP noise.
``make dynamic-range`` measures it on the transistors: the whole filter is tuned and then
driven at its f0 at nine levels, each run for 292 us with its last four periods analysed,
and BP's 1 % point is found between the levels around it. The noise is the noise bench's,
with the cells corrected. The same sweep gives the BP level at which any output first
reaches 1 %.

.. include:: range_figures.rst
   :start-after: run make dynamic-range

With C at 50 pF a side, every cell 2.5 times wider and the summer's CMFB sense devices at
W 10 um L 2 um, the transistors' figure is 72.3 to 74.5 dB at the four corners, above the
71.5 dB aim, against 68.5 to 73.2 dB for the 20 pF filter. The noise fell by 3.2 to 3.3 dB,
near the 3.4 dB that the cells' kT/C share predicts, and BP's 1 % level moved by -1.9 to
+0.5 dB. HP still reaches 1 % first at ss_cold, ss_hot and ff_hot, now within 0.6 dB of
BP's own 1 % level, where it came 1.0 to 2.4 dB before it, and BP reaches 1 % first at tt. The model's figure
is in the table beside them.

The table's run had the summer's CMFB sense devices at W 10 um L 2 um. After they went to
W 15 um (commit 4e734b8), ``make dynamic-range`` gave 73.12 dB at tt and 72.29 dB at ff_hot,
with HP first at ff_hot, against 73.08 and 72.28 dB in the table. Its ss_cold and ss_hot
runs passed the sign-off tool's 30-minute limit with a clean-clone run beside them on the
machine and gave no figure, and they were not run again. The table keeps the run on
commit 4ff8df9.

Logic and flow
--------------

``tests/logic/tonebiquad_bench.sv`` runs the control logic with its own parameter
defaults, checks the edges of bias_en, run and ready against the datasheet's counts (2, 10
and 74 clock edges after the release of pd), and runs the model at the ideal parameters of
``tests/cases/logic_model.params``, through the power-down release, the
model's BP amplitude after ready, pd with the clock stopped, a pd pulse shorter than a
clock period, pd during N1 and rst_n low. ``tests/logic/tonebiquad_reset.sv`` fails on any
unknown output after power-on, after every rst_n or pd assertion and with the clock stopped.
It found that the clear, written as an assign of rst_n and pd, gave Icarus no edge at time
0, so bias_en, run and ready stayed unknown until the first clock edge. The clear is now an
always_comb, which acts at time 0.

``flow/flow.py`` runs the kit's stock OpenROAD flow on the logic for sky130hd with the
ss_100C_1v60 and ff_n40C_1v95 Liberty, a 1 MHz clock and a 5 % derate, and reads the
slack at each corner with that corner alone loaded. The leakage at ss_100C_1v60 is listed
beside i_pd, since the logic is on VCCD and no bench of the filter measures it. In the
clean-clone sign-off run on commit 11c519b (2026-12-25) the slack was 0.60 ns at the slow corner (removal from rst_n) and
0.20 ns at the fast one (hold into bias_en), with no routing or antenna violation, and the
leakage 233.5 nA at 1.60 V. The flow added hold buffers on pd and rst_n, whose minimum input
delay the constraints set at 0.

Bench run time
--------------

CI aims at 30 minutes on 8 cores and at most 200 CPU-minutes, so that a 2-core machine
still finishes within its 120 minutes. The clean-clone run of the filter before these
changes used 279 CPU-minutes. Each bench was cut to what it measures, and each change was
run at tt before and after with ``signoff sim ... --corner tt --samples 0 -j 1``.

The tuning search starts at 2.6 V, near the tuned VTUNE of every corner (2.45 to 2.83 V),
and takes its first step in proportion to VTUNE - 2.13 V, since the cells' conductance and
with it f0 grow about as VTUNE - VB (at tt f0 is 14.7 kHz at 2.2 V and 184 kHz at 2.95 V).
Later steps are secant steps, Illinois steps once the target is bracketed. The coarse grid
is swept only on the first pass or when the peak falls at the edge of the fine grid, and
the peak and the -3 dB points are found with vector operations. At tt the search takes two
passes where it took four, and the search deck 20 s where it took 52 s. Any search that
does not converge now stops its bench with an error and no figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Figure before
     - Figure after
   * - tune
     - the full-swing tone starts at a kick of its amplitude for two periods, each pass runs
       180 us where it ran 300 us, and a mismatch sample, judged on Q alone, leaves out the
       full-swing runs
     - triode 183.03 mV, swing_bp 1.0321 Vpp, Q 10.1168
     - triode 183.05 mV, swing_bp 1.0321 Vpp, Q 10.1166
   * - thd
     - the tone starts at its peak, the run lasts 250 us where it lasted 500 us, and one
       period is analysed
     - -72.290 dB
     - -72.290 dB
   * - func
     - the burst ends at 360 us where it ended at 420 us, read over four cycles from 320 us
     - gain 10.302
     - gain 10.311
   * - wakeup
     - each case runs 200 us where it ran 260 us
     - 75.19 us
     - 75.18 us
   * - offset, psrr, stab
     - the search alone
     - psrr 62.300 dB, ugb 39.512 MHz
     - psrr 62.301 dB, ugb 39.512 MHz

At ss_cold the tune bench's swings read 0.2 % lower and its triode margin 0.45 mV higher
(75.03 against 75.48 mV). The old run was still creeping up at its end, and neither run
follows the cells' slowest compression to the end. With one period analysed, the thd
bench's HD2 floor rises from about -114 to -109 dB, far under HD3. The damping fault is
aimed at the thd row, where the oscillation that negative damping starts reads +6.8 dB of
THD at tt, in four runs of about 2 minutes where function_tt took one 10-minute run, and
the summer's missing LP cell at the model's Q row, a bench of about a minute a corner with
no search, where it reran the tune bench at four corners.

The func and supply benches stay the largest part, at about 1.6 s of CPU a simulated
microsecond with the logic acting against 0.3 s without. Their clock edges are not the
cause: a 60 us scratch run with 50 ns edges took about as many steps as with 5 ns edges.
The supply bench's power-down current still falls at the end of its run (3.04 nA at
200 us, 2.57 nA at 240 us at tt, 85 C and 3.6 V), so its window stays.

The clean-clone sign-off run on commit f277988 (2026-12-26), alone on an 8-core machine,
took 19.4 minutes of wall time and 110.8 CPU-minutes, against 60.6 minutes and 279
CPU-minutes for the run on commit d75d3f3 on a shared machine; the README gives its time by bench. The run on commit b79415b, whose
model_q bench takes its blocks twice, took 131.6 CPU-minutes with two other simulations
beside it.
