tonebiquad datasheet
====================

Description
-----------

tonebiquad is a tunable band-pass filter for a SKY130 mixed-signal MCU. It is a fully
differential MOSFET-C Kerwin-Huelsman-Newcomb biquad with its centre at 100 kHz, a Q of 10
and a centre gain of 10, and it brings out high-pass and low-pass outputs beside the
band-pass. It runs from VDDA 3.0 to 3.6 V over -40 to 85 C, and its control logic runs on
the 1.8 V VCCD. Firmware tunes it with VTUNE, searches again whenever the temperature has
moved, and powers it down between bursts.

Every resistor of the classical circuit is a Czarnul cell of four triode nfet_g5v0d10v5
devices whose crossed gates cancel the square-law term (MOS-C KHN Filter Using Voltage Op
Amp, CFOA, OTRA and DCVC, sections 3 and 4). Each cell conducts G = K (VTUNE - VB), so
VTUNE sets f0 while the cells' W/L ratios set Q and the gains.

Block diagram
-------------

::

   VTUNE VB --> gate switches (open in power-down) --> every cell
                                                C 50 pF a side             C 50 pF a side
 INP/INN --[G3]--+--> summer --HP--[G1]--> band-pass integrator --BP--[G2]--> low-pass integrator --LP
                 +--[G6]<-- HP                            |                                        |
                 +--[G4]<-- BP, crossed <-----------------+                                        |
                 +--[GD]<-- BP, crossed, while DAMP <-----+                                        |
                 +--[G5]<-- LP <--------------------------------------------------------------------+
 IREF 5 uA --> bias (mirrors, VCM = 7/25 VB) --> three op-amps          [Gi] Czarnul cell
 CLK PD RST_N --> tonebiquad_ctrl (VCCD) --BIAS_EN, RUN, DAMP--> level shifters --> bias, op-amps, switches

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Level
     - Function
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VSSA
     - ground
     - 0 V
     - analog ground and substrate
   * - VCCD
     - supply
     - 1.62 to 1.98 V
     - supply of the control logic and the level shifters' input stage. It must be up
       whenever VDDA is, since without it the level shifters' states are undefined and
       the filter can be partly on and draw current from VDDA.
   * - INP, INN
     - input
     - 0.60 V +- 0.05 V common mode
     - differential input, about 4.0 kohm a side at 100 kHz into the summer's cells, so
       a 1 kohm source loses about 20 % of its signal
   * - HPP, HPN
     - output
     - 0.60 V common mode, 1 Vpp differential
     - high-pass output, for 5 pF a side
   * - BPP, BPN
     - output
     - as HP
     - band-pass output, for 5 pF a side
   * - LPP, LPN
     - output
     - as HP
     - low-pass output, for 5 pF a side
   * - VTUNE
     - input
     - VB to 2.9 V
     - tuning gate of the cells, opened in power-down
   * - VB
     - input
     - 2.15 V
     - fixed gate of the cells, opened in power-down
   * - IREF
     - input
     - 5 uA into the pin
     - reference current, opened in power-down
   * - CLK
     - input
     - VCCD logic
     - sequencing clock, 1 MHz in every bench
   * - PD
     - input
     - VCCD logic
     - power-down while high, asynchronous
   * - RST_N
     - input
     - VCCD logic
     - reset while low, asynchronous
   * - READY
     - output
     - VCCD logic
     - high once the filter has settled after a power-down release

CLK, PD, RST_N and READY are the pins of the control logic tonebiquad_ctrl, which drives
the filter's BIAS_EN, RUN and DAMP through level shifters. The filter alone, tbq_filter,
takes BIAS_EN, RUN and DAMP at VCCD level in their place.

Electrical characteristics
--------------------------

Every row of the specification over the four corners of the sign-off (tt at 3.3 V and
27 C, ss_cold at 3.0 V and -40 C with resistors and capacitors high, ss_hot at 3.0 V and
85 C with them high, ff_hot at 3.6 V and 85 C with them low), with IREF 5 uA. The figures
come from the last clean-clone sign-off run of ``.ci/run`` and are kept in
``doc/values.csv``. That run is of the 20 pF filter, before the resize to 50 pF a side,
since no sign-off run of the resized filter has passed yet (see the README). Typical is the tt figure where the row has one. Both integrators run as
the drawn and extracted tbq_integrator, the summer, bias and level shifters as schematics
with junction areas and estimated wire loads.

.. include:: characteristics.rst

The rows of the tune, stab and thd benches also hold at IREF 4 and 6 uA at ss_cold,
ss_hot, ff_hot and the fs crossings, as the design notes give. The other rows were not run
at those currents.

Tuning
------

The band-pass peak follows VTUNE almost linearly from VB up, and VTUNE for 100 kHz at each
corner is given in the characteristics table (row vtune_max), under the 2.9 V limit. The
curves join the points of the tune bench's search at each corner. Firmware finds VTUNE by
the same kind of search, since the filter has no tuning loop of its own, and searches
again whenever the temperature has moved. A cell's G = K (VTUNE - VB) is free of the
threshold but not of the channel mobility in K, so at a fixed VTUNE f0 follows the
mobility, far beyond the 1 % tolerance over the temperature range.

.. image:: plot_tuning.png

The band-pass response from the input pins at the tuned VTUNE at each corner is below.

.. image:: plot_response.png

Power-down and wake-up
----------------------

PD and RST_N clear BIAS_EN, RUN, DAMP and READY at once, with the clock running or
stopped. On the release of PD the sequencer counts CLK rising edges.

.. list-table::
   :header-rows: 1

   * - Event
     - Clock edges after the PD release
     - At 1 MHz
   * - BIAS_EN and DAMP rise, bias cell, op-amps and cell gates on, Q spoiled
     - 2
     - 2 us
   * - RUN rises, capacitors released
     - 10
     - 10 us
   * - DAMP falls, Q 10
     - 26
     - 26 us
   * - READY rises
     - 42
     - 42 us

The wake-up row counts from the PD release until every output has settled with zero input
and with a differential input that leaves about 15 mV at LP. In power-down the capacitors
are shorted, the outputs are pulled to VSSA, the cells' gates are pulled to VSSA and the
reference path is open. Between BIAS_EN and RUN the integrators run as followers with
their capacitors shorted, and the outputs move between VSSA and about 2.1 V, which the
comparator and ADC must ignore until READY. After RUN every output stays within VCM +-
0.6 V, and the wakeup bench fails otherwise. While DAMP is high a pair of unit cells
joins the damping cell and holds Q near 0.9, so the outputs settle from the start state
within a few time constants of 3 us rather than ringing down at Q 10 (2Q/w0 = 32 us).
When DAMP falls the filter is already near its final state. READY comes 42 us after the
release, after the outputs have settled to the wake-up row's tolerance at every corner
in the characteristics table. The sign-off run's wake-up figures at each corner are these:

.. include:: run_figures.rst
   :start-after: .. wakeup
   :end-before: .. end of wakeup

.. image:: plot_wakeup.png

The power-down row counts the currents from VDDA, from IREF and of the level shifters on
VCCD, with VCCD up and PD high. The control logic's own leakage on VCCD comes from the
OpenROAD flow's power report at the ss_100C_1v60 Liberty, since no bench of the filter
measures it.

.. list-table::
   :header-rows: 1

   * - Power-down current, 85 C
     - Value
   * - filter from VDDA, IREF and the level shifters, 3.6 V, worst corner
     - 4.25 nA
   * - control logic on VCCD, ss_100C_1v60
     - 233.5 nA (373.6 nW)

Input and source
----------------

Each input pin drives one triode device of each G3 cell into each virtual ground. Their
conductances add, while only their difference is the cell's G, so the input resistance,
about 4.0 kohm a side at 100 kHz, lies well below 1/G3. A 1 kohm source a side, as in
every bench, loses about 20 % of the signal at the pins (func bench at tt on commit
e82d511, 2026-12-26, 0.0801 Vpp at the pins for 0.1 Vpp at the source), and the gains of
the table are taken at the pins. The source must hold the input common mode within
0.60 V +- 0.05 V.

Noise and distortion
--------------------

The band-pass output noise is integrated over 1 to 200 kHz at 100 points a decade by the
noise part of the model bench, which runs ``benches/noise.sp`` at each corner of the
sign-off run. ngspice's triode nfet_g5v0d10v5 reads less than its thermal noise, so the
cells' share of the noise power is divided by the measured ratio. The ideal biquad has the
same cells, the C of the netlist simulated and noiseless op-amps.

.. include:: run_figures.rst
   :start-after: .. noise
   :end-before: .. end of noise

The spectral density below is the simulated one at tt.

.. image:: plot_noise.png

Distortion at large amplitude comes from the model at the parameters that the model bench
took at tt in the sign-off run, driven at its f0, and the model's dynamic range at each
corner is in the table above (row dynamic_range). On the transistors, ``make
dynamic-range`` sweeps BP at f0 and gives the level at which BP and the first output
reach 1 % THD, beside the model's dynamic range:

.. include:: range_figures.rst
   :start-after: run make dynamic-range

The low-pass THD at 1 Vpp and 10 kHz on the transistors is in the characteristics table.

.. image:: plot_distortion.png

Model
-----

``model/tonebiquad_model.sv`` is a real-number SystemVerilog model of the filter for
Icarus Verilog 13, with the ports bias_en, run, in_diff (real, V) and hp, bp, lp (real,
differential V). It reads its parameters from the file named by ``+model_params=FILE``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - unity_band_hz, unity_low_hz
     - each integrator's unity-gain frequency
   * - excess_band_s, excess_low_s
     - each integrator's excess delay, the summer's lag added to the band-pass one
   * - weight_input, weight_band, weight_low
     - the summer's gains from the input, BP and LP
   * - offset_summer_v, offset_input_v, offset_band_v, offset_low_v
     - each op-amp's input offset and the input common-mode term
   * - cell_k2_per_v to cell_k5_per_v4
     - the cell's current over its conductance, second to fifth order
   * - limit_hp_v, limit_bp_v, limit_lp_v
     - each output's differential limit
   * - startup_s
     - the blocks' start-up delay after RUN

The model bench writes such a file for its corner from block simulations, and
``python3 model/run_model.py FILE --measure f0 thd wake lowpass --work DIR`` prints the
model's f0, Q, gains, THD points, wake-up time and LP THD. ``make model`` runs it at the
ideal parameters. The model's f0 lies within the row model_f0 of the transistors', and
its own Q is the row model_q. With no mismatch the cells are symmetric and the model has
no HD2, and it says so.

.. include:: run_figures.rst
   :start-after: .. model
   :end-before: .. end of model

Layout
------

The integrator tbq_integrator is drawn in Magic (``layout/tbq_integrator.tcl``), about
425 by 330 um. Its pins are INP, INN, OUTP, OUTN, DRIVEP, DRIVEN, VTUNE_I, VB_I, VCM, VBP,
VBPC, VBN, EN, EN_B, RESET, VDDA and VSSA, labelled on metal4. Its own sign-off
configuration requires no DRC violation and an LVS match, and runs its loop row on the
extracted netlist. The summer, bias cell and level shifters are not drawn yet.

.. image:: tbq_integrator.png
