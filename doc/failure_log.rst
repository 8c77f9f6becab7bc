Failure log
===========

Each design failure met on the way to the present circuit, with its cause and fix, in the
order in which they were met. The notes on the present design are in ``doc/design_notes.rst``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The op-amps pulled the shared bias lines to VDDA while the bias cell drove them,
       once the op-amps were to be enabled by RUN and the bias by BIAS_EN.
     - Each op-amp pulls VBP and VBPC to VDDA when disabled.
     - The op-amps are enabled with the bias cell by BIAS_EN. RUN only releases the
       integrating capacitors' shorts.
   * - The control logic did nothing in any analysis after the first one of a run.
     - d_cosim starts Icarus once for each ngspice process, and the library does not
       restart.
     - The func, wakeup and supply benches run as two ngspice processes
       (``benches/sequence.py``). The ac tuning search runs first, with BIAS_EN and RUN
       held high, and the transient with the logic then runs at the VTUNE found.
   * - The logic counted each clock edge twice.
     - With in_low below in_high the input bridge passes through the unknown state, and
       Icarus takes 0 to X to 1 as two edges.
     - One threshold at VCCD/2 for every input bridge.
   * - Q was 15.3 at tt with Qd 10.
     - The integrator op-amp's large input pair and the summer's input network put a pole
       inside the summer loop.
     - A summer op-amp of its own (``tbq_opamp_summer``), with a smaller input pair.
       Q fell to 12.0, and Qd was then set as above.
   * - The first op-amp sizing gave 31 MHz of unity-gain bandwidth.
     - The input pair ran in strong inversion at gm/Id 5.7.
     - Input pair W 540 um, L 3 um.
   * - The CMFB railed and the output common mode sat at 0.44 V.
     - The fixed first-stage loads were sized as one finger, not from the bias density.
     - Loads sized from the VBN unit density.
   * - VCM reached 0.69 V at ss_hot.
     - The sheet resistance spread of res_high_po.
     - The VCM current source is degenerated with res_high_po, so the current tracks the
       resistor.
   * - At 1 Vpp the band-pass swing at f0 was 7.5 % short of the ac prediction.
     - Large-signal change of the cells' conductance, which the high-Q loop magnifies at
       the peak.
     - The tune bench rescales the drive once from the first transient's smallest
       output swing, so the triode margin is taken with every output at or above 1 Vpp.
   * - Op-amps started by RUN with the capacitors released slammed their outputs to VDDA,
       where the PMOS input pair is cut off, and held there for several us. Wake-up at
       ss_cold grew to 124 us.
     - The first-stage NMOS loads came up at once while the input pair's tail was still
       low, so the second stage was off and its PMOS sources pulled the outputs up.
     - Each op-amp takes its bias through local switches, and the NMOS load gate through
       a weak one (W 0.42 um, L 8 um), which ramps the loads over about 1 us. Wake-up at
       ss_cold fell to 77 us. The outputs still reach VDDA for a while, in the
       clean-clone run at tt from 1.7 us after RUN, LP for 3.4 us, as the datasheet's
       wake-up curve shows.
   * - Offset samples spread to -76 mV, and sensitivity sums did not add up.
     - ngspice's gmin and source stepping failed, and its transient fallback runs for only
       10 us, far less than the biquad's 32 us ring-down, so the operating point was not
       settled.
     - Every ac bench starts from a nodeset of a settled typical operating point
       (``benches/make_nodeset.py``). The first Newton iteration then converges, and a
       sample that had read 21.3 mV read 3.6 mV, as a 2 ms transient operating point also
       gave.
   * - The in-place open-loop gain of the summer read 37 dB at 1 kHz.
     - Below f0 the biquad's outer loop feeds the op-amp's input too, so v(input)/v(load)
       exceeds 1 and T/beta is no longer the op-amp's own gain. The outer loop's return
       ratio is also negative real there.
     - The loop measurement reads a0 at the lowest frequency with beta at most 1, and
       seeks the crossover above 1 MHz.
   * - Three offset samples at ff_hot and two at ss_hot read up to -40.9 mV.
     - The transient fallback above ran for them despite the nodesets.
     - The fallback is disabled in every bench, and the common-mode changes below made
       those samples converge.
   * - VCM moved from 0.580 to 0.681 V over the corners and had 19.5 mV of sigma.
     - It came from a current in res_high_po, so it followed the sheet and IREF.
     - VCM is a res_high_po ratio of the gated cell bias VB_I.
   * - The CMFB sense devices left saturation by up to 165 mV at ff_hot at full swing.
     - The CMFB share of the first-stage loads ran at the VBN density, so its gate, the
       sense devices' drain, sat at 1.33 V.
     - The CMFB share and its diodes run at low density, which puts that gate at 0.8 to
       1.0 V.
   * - The output common modes spread 11 to 18 mV sigma under mismatch, correlated
       between the outputs.
     - One small PMOS diode in the bias cell set every op-amp's tail.
     - Four diode units.
   * - With the summer's CMFB loads fed from a 2:1 mirror, one tune sample lost its
       triode margin.
     - The mirror halved the CMFB's static gain, and the summer's output common mode
       spread -103 to +90 mV from BP's.
     - A 1:1 mirror of W 288 um, L 6 um devices.
   * - No length of res_high_po nulling resistor gave the integrator op-amp its UGB and
       margins at every corner.
     - The resistor follows the poly sheet, the second stage's gm does not.
     - NMOS nulling devices in triode, biased from a replica of the second stage.
   * - At every wake-up, about 2 us after RUN, every output reached VDDA for 1 to 3.5 us.
       No bench looked, since the wake-up measurement judged only the end of the run.
     - RUN closed the op-amps' local bias switches, whose nodes were held at the rails,
       onto the shared bias lines. VBPC rose to 3.14 V and cut off the cascode of the bias
       cell's VBP diode, the VBP sink pulled VBP to 0.10 V, and the PMOS input pairs, cut
       off by the outputs through the capacitors, held the latch.
     - The op-amps start with the bias cell on BIAS_EN, RUN opens the capacitor shorts
       through the integrator's RESET pin, and each op-amp holds its cascode gate at VSSA
       in power-down. The wakeup bench fails when an output leaves VCM +- 0.6 V after RUN.
       This supersedes the earlier row whose op-amps were started by RUN.
   * - With the op-amps on BIAS_EN alone, every output sat at VDDA from 8.7 to 14.0 us.
     - VBPC, pulled down from VDDA by 10 uA into every op-amp's cascode gates, lagged VBP,
       and the same cut-off let VBP fall to 0.08 V.
     - The cascode gates are held at VSSA in power-down, so VBPC starts low.
   * - A private diode for the VBP cascode kept VBP up, but the outputs still reached VDDA.
     - A late VBPC cuts off the op-amps' own cascodes while their loads ramp up.
     - Not taken.
   * - The tuning search's operating points took twice as long when VTUNE was changed by
       alter in place of alterparam and a reset.
     - Not found.
     - The search keeps alterparam and a reset.
   * - A tone kicked to its final swing overshot it by up to 4 % in the tune bench.
     - The cells' compression settles 30 to 45 us after the swing does.
     - The kick aims at a typical 5 % compression, and each full-swing pass runs 180 us.
   * - The tuning search's error line came out cut at its comma.
     - ngspice's echo drops commas.
     - The line and the mismatch-sample note are worded without commas.
   * - The uncrossed-damping fault no longer applied with git apply.
     - The summer gained its third input cell after the patch was written, and patch took
       it only with fuzz.
     - The patch was written again from the present summer.
   * - The dynamic range sweep stopped on its first run with "the record lasts 39.9 us,
       less than 4 periods", and then on a 100 ns step over 1/100 of a period.
     - The tuned f0 lies up to 0.1 % above 100 kHz, so four periods take more than the
       40 us recorded, and the step must be under 1/100 of that period.
     - The sweep records 42 us at 80 ns steps.
   * - The first sweep drove BP at twice its targets, and the second stayed under 1 % THD
       at its top level.
     - The source amplitude was taken as peak to peak, and the cells compress BP from
       2.6 Vpp by the ac gain to 1.9 Vpp.
     - Half the target a side, and targets from 0.8 to 4.4 Vpp by the ac gain.
   * - The scratch run of the tune deck with ideal op-amps found no operating point.
     - The unpowered replica integrator's sources fix both its virtual ground and its
       output, which an ideal op-amp ties together, so the matrix was singular.
     - The replica was left out of that scratch run.
   * - The model gave no dynamic range at tt once it clipped at measured limits.
     - A lone integrator swept at dc latched with both outputs at VDDA at 0.72 V
       differential, before its lower side neared VSSA, where its common-mode sense runs
       out.
     - The integrators' limits come from half a period of a tone at f0 each way.
   * - The summer_low_cell_missing fault was not caught in the sign-off run.
     - With the LP cell missing, f0 falls out of the tuning range at ss_hot, so the model's
       Q bench stopped at its search with no figure.
     - The model's Q bench takes the blocks at VTUNE 2.6 V without a search.
   * - The sweep stayed under 1 % THD at BP at its top level at tt and ss_hot.
     - The cells compress BP more than the ac gain foresees, to 2.36 Vpp at tt where 4.4 Vpp
       was aimed at.
     - Two more levels, to 7.8 Vpp by the ac gain.
   * - The model bench stalled in three of five mismatch samples at tt.
     - The transient of the integrators' tones advanced no further in those samples.
     - A mismatch sample takes no tones and measures no output limits, so the model gives
       no dynamic range there, and says so.
   * - With the cells 2.5 times wider, the band-pass integrator's in-place UGB fell to
       33.9 MHz at ss_hot and its margins at ff_hot to 59 and 62 degrees, and the summer's
       and low-pass integrator's DC gains to 68.8 and 68.4 dB at ff_hot (schematic).
     - The damping chains on the band-pass output load it with their channel capacitance
       through each chain's first devices, about 2.5 times more than before, and the
       drivers' gate area at L 2 um sat on the first stage. Both pulled the second pole
       toward the crossover. The cells' lower resistance cut the second stage's gain.
     - Integrator drivers at L 1 um (W 336 um) with their replica at the same density, and
       summer drivers W 1200 um. Fewer Miller units were tried first and traded margin for
       bandwidth (see Compensation).
   * - The model bench's start transient of the lone blocks ran for over 20 minutes at tt
       once the summer held the start damping pair, and its 5 us part alone did not finish
       in 15 minutes.
     - Not traced. Runs of the same deck without the pair or without its pfet passes took
       seconds, and so did the deck with the summer's DAMP_B pin driven through a 0 V
       source rather than tied to the VDDA node.
     - The blocks drive DAMP_B through a 0 V source, which the block run also sets to
       measure the pair's weight. The start transient now takes about 9 s.
   * - The summer's CMFB tail cascode sat 1.1 mV out of saturation at ss_hot at full swing.
     - The sense and reference devices went from W 20 um L 1 um to W 10 um L 2 um for a
       linear range at full swing, and their larger overdrive raised the tail node.
     - W 15 um L 2 um, which leaves the cascode 98.6 mV of margin at ss_hot and keeps the
       overdrive near 0.45 V, against about 0.27 V at L 1 um.
   * - The model bench's summer sweep stopped short of HP's limit, its lower side at 0.14 V,
       and the model gave no dynamic range.
     - The wider cells' input conductance, about 4.5 kohm a side, divides the sweep's drive
       with the bench's 1 kohm sources.
     - The summer takes 0.55 of the sweep a side. A sweep widened to 1.8 V for every block
       reached the limit too, but drove the integrators so far that each of its points
       needed gmin stepping, and the blocks' run at ss_hot had not finished in 12 minutes.
   * - With the start damping pair's wells on their sources, the model bench's start
       transient still stalled at ff_hot in the clean-clone run, over 7 minutes where a
       deck differing only in the summer's sweep gain and the last digits of its nodesets
       took 19 s.
     - Trapezoidal integration's time step collapsed in the lone blocks' transient and did
       not recover; the same deck with a 20 ns maximum step stalled too.
     - The model's block and start decks integrate by gear. The stalled deck then took
       22 s.
   * - In the clean-clone sign-off run on commit d822bde, offset sample 19 at tt stopped on
       the offset bench's guard, an output common mode 59 mV from VCM.
     - The summer's CMFB sense devices went from W 20 um L 1 um to W 15 um L 2 um for a
       linear range at full swing, which leaves about 0.6 of their gm, so the CMFB turns a
       given tail-to-load mismatch current into a larger common-mode error.
     - Not fixed yet. The offset row stands pending with this cause.
   * - The damping_uncrossed fault was refused by the sign-off: its patch no longer said
       in its first lines that it is a deliberate test bug.
     - The patch was rebased by a shell line that wrote the file it was reading its first
       lines from, so they were lost.
     - The two lines were restored from the patch's earlier version.
