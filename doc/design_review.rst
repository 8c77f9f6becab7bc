Design review
=============

The plan was reviewed against the specification before design work began, and the
findings below were fixed in the architecture. A second reading of the plan added the
cases S1 and S2, a review of the first whole circuit added C1 to C8, a review of the
plan for corners and layout added P1 to P4, a review of the complete filter added D1 to
D13, and a review of the plan for dynamic range, the model and the tuning loop added T1 to
T5. Each row names the failing case, how badly it hurts, what was done, and
the bench or test that covers it now. Rows whose cover comes with a later part of the work
stand on the pending list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - Each Czarnul cell loads both of its terminals with ga + gb, a multiple R of the
       useful G. At VB 2.30 V and 0.25 V of tuning overdrive R is about 6, the summer's
       noise gain about 20, and Q spreads from 9.1 to 12.4 over the corners.
     - blocks q, q_mismatch, function
     - VB lowered to 2.15 V from the replica threshold and the unit sized for about
       0.4 V of tuning overdrive at tt, so R is 3.0 to 4.2. Q is set at tt by the
       damping cell's series count.
     - tune bench row q at every corner and row q_mismatch at tt alone (10 samples), stab
       bench row ugb
   * - R2
     - At DC each integrator forces its input to R times its op-amp offset, so the
       low-pass offset is about 21 sigma(Vos) at R 6.3, over 60 mV at 3 sigma.
     - blocks offset
     - Large PMOS input pairs and strong-inversion NMOS loads. In a gain-of-one bench of
       ten samples, a scratch deck not kept in the project, the integrator op-amp gave 0.39 mV and the summer op-amp 0.62 mV before
       its pair was doubled, against the 0.25 mV budget. The budget was missed, and the
       row was met only after the summer's pair was enlarged again (C1).
     - offset bench, 30 mismatch samples at tt, row offset
   * - R3
     - The cell load R G per side cuts the second stage's gain, and a low A0 costs each
       integrator about R/A0 of its Q.
     - erodes q
     - Open-loop gain of at least 70 dB into the in-place load.
     - stab bench figures a0_db and a0_dc_*_db for each op-amp, which no row judges, and
       tune bench row q, which judges the Q that the gain costs
   * - R4
     - The input cell loads each input pin with about 1/(R G3), so gain measured from
       the source behind 1 kohm reads about 20 % low.
     - erodes function
     - gain_bp is taken from the input pins, and the input resistance is given in the
       datasheet.
     - func bench row function_tt
   * - R5
     - Small units leave sigma(beta) high, and HD2 from the residual square law of G3
       and G5 crosses -50 dB in some samples.
     - blocks thd_mismatch
     - Unit device of W 4 um and L 14 um (56 um2) at about 0.4 V tuning overdrive.
     - thd bench rows thd and thd_mismatch
   * - R6
     - In power-down the cells stay on from VTUNE and VB while the clamps hold the
       outputs at 0 V, drawing about 100 uA from the input pins that a supply-only
       bench cannot see.
     - blocks i_pd in use
     - The bias cell opens VTUNE and VB when disabled and pulls the internal gate nets
       to VSSA. The supply bench prints the INP, INN, VTUNE and VB pin currents.
     - supply bench figure i_pins_pd_na, which no row judges, and row i_pd, which counts
       VDDA, IREF and VCCD but not the pin currents
   * - R7
     - A synchronous power-down entry leaves the filter on when the clock stops as pd
       rises.
     - blocks i_pd in use
     - pd and rst_n clear bias_en, run and ready asynchronously. The release passes two
       flops.
     - logic bench row logic_bench (pd with the clock stopped, a pd pulse shorter than a
       clock period, pd during N1, rst_n low) and row logic_reset, the planted fault
       ``tests/faults/ctrl_synchronous_clear.patch``. The reset test found that the clear,
       written as an assign, did not act at time 0 in Icarus, and it is now an
       always_comb.
   * - R8
     - The logic leaks on VCCD in power-down, which Icarus does not model.
     - erodes i_pd
     - i_pd counts VDDA, IREF and the level shifters on VCCD. The logic's leakage comes
       from the flow's power report at ss_100C_1v60 and is listed beside i_pd.
     - supply bench, flow bench figure leakage_hot_na
   * - R9
     - Cell and op-amp noise both scale with R, and the kit can give a triode
       nfet_g5v0d10v5 negative thermal noise.
     - stretch dynamic_range
     - Noise budget at R near 3.7. The noise bench checks a cell alone against
       4kT(ga + gb) before the filter figure.
     - noise bench figures cell_noise_ratio and vn_bp_corrected_uv, model bench stretch
       row dynamic_range
   * - R10
     - At 0.9 mA per op-amp the second pole limits the unity-gain frequency to about
       44 MHz at 60 deg.
     - erodes ugb, pm_dm
     - More current in the second stage, spent where the margins need it.
     - stab bench rows ugb, pm_dm, pm_cm, supply bench row i_active
   * - R11
     - Wake-up is N1 plus the ring-down from the shorted capacitors to the offset state,
       79 us at Q 11 with 15 mV of offset.
     - erodes wakeup
     - LP offset budget 10 mV at 3 sigma, wake-up budget 60 us at tt. Both budgets were
       missed: the offset bound is 13.1 mV at 3 sigma and the wake-up 74 to 80 us, which
       meet their rows of 15 mV and 100 us.
     - wakeup bench row wakeup, offset bench row offset
   * - S1
     - The wake-up bench has no mismatch and zero input, so a symmetrical filter never
       rings down differentially, and a long N1 could pass while a real part with
       15 mV of offset needs over 100 us.
     - blocks wakeup in use
     - The wakeup bench runs once with zero input and once with a fixed differential
       input that leaves about 15 mV at LP, standing for the allowed offset. It times all
       three differential outputs to 2 mV of final and their common modes to 10 mV, and
       t_wake_us is the later of the two runs.
     - wakeup bench row wakeup
   * - S2
     - Probes at the op-amp's output pins leave the CMFB loop closed inside the cell, and
       after extraction a probe at the integrator's pins lies outside its capacitors.
     - blocks pm_cm
     - tbq_opamp has separate pins for its output stage and its CMFB sense inputs, and
       tbq_integrator and tbq_summer bring the output stage out on DRIVEP and DRIVEN.
       The parent joins them, and the stab bench puts its Tian probe pair in that joint.
     - stab bench rows pm_dm and pm_cm
   * - C1
     - The summer's PMOS input pair sets 91 % of the low-pass offset variance, and 1 mV
       at a summer input moves LP by 11.5 mV.
     - blocks offset
     - The summer's pair is W 3200 um, L 1.5 um (4800 um2 a side, four times the first
       circuit's), and its gate capacitance is paid back in the summer's loop by the
       nulling resistor, which puts a zero near the crossover, and a stronger second
       stage. Q is set again with the damping chains.
     - offset bench, 30 mismatch samples, row offset
   * - C2
     - The nodesets named 1496 nets that the netlist no longer had, and under mismatch
       some operating points fell back to ngspice's 10 us transient, so a sample at
       ff_hot read -40.8 mV where its settled state gives a few mV.
     - false figures under mismatch
     - ``make nodeset`` solves the nodesets from the netlist that the sign-off
       simulates, extracted cells included, and every bench disables the transient
       fallback, so a failed operating point stops the bench. On the first circuit the
       three ff_hot samples that fell back now stop, and on the present circuit they
       converge.
     - ``tests/test_nodeset.py`` for the nodesets, and for the fallback a table of the
       ff_hot samples in the design notes, from one run, with no test
   * - C3
     - VCM moved with the reference current and the poly sheet, 0.580 to 0.681 V over the
       corners, with 19.5 mV of sigma under mismatch.
     - erodes triode, voids offset at corners
     - VCM is 7/25 of the gated cell bias VB_I from a res_high_po divider: 0.5982 to
       0.5990 V over the corners, 0.70 mV sigma. The bias cell's PMOS diode was enlarged
       so that the outputs' common mode spreads less under mismatch.
     - offset bench figures vcm_v and common_hp_v, common_bp_v, common_lp_v for every
       sample, the margins bench's triode margin with VCM at +3 sigma
   * - C4
     - The CMFB sense pair left saturation at full swing at ff_hot, by as much as
       -165 mV.
     - erodes pm_cm, common mode, THD
     - The CMFB share of the first-stage loads, its diode and the reference devices' dump
       diode run at low current density, so the sense drains sit at 0.8 to 1.0 V, one
       PMOS threshold under the lowest sense gate. Both op-amps mirror the CMFB current
       1:1, for the CMFB's static gain.
     - ``make margins``, the least saturation margin of every op-amp device at full swing
   * - C5
     - The wake-up measurement passed six outputs stuck at 0 V or one latched at VDDA,
       and the active current passed a filter whose op-amps never start.
     - a row passes on a broken circuit
     - The wake-up and supply benches fail unless RUN is high, VCM lies in 0.52 to
       0.68 V and every output's common mode lies within 50 mV of VCM, over the final
       window and over the averaging window.
     - ``tests/test_measure.py``, the stuck, latched, RUN-low and bias-off cases
   * - C6
     - The open-loop gain was read above the dominant pole and not at DC.
     - erodes q
     - The stab bench prints each op-amp's in-place DC gain, its differential output over
       its own input pins at 1 Hz. The design notes give the Q that it costs.
     - stab bench figures a0_dc_summer_db, a0_dc_band_db, a0_dc_low_db
   * - C7
     - Extraction and the passives' spread could take the lowest UGB under 35 MHz.
     - erodes ugb after extraction
     - No metal shield under the capacitor array. The integrator op-amp's nulling
       resistors are NMOS devices in triode whose gate follows the second stage's VGS,
       so the zero tracks the drivers' gm rather than the poly sheet. The lowest UGB with
       wire estimates is 38.2 MHz, at ff_hot with res and cap high. With the integrators
       extracted it is 36.2 MHz over the locked corners and 34.0 MHz at that crossing.
     - stab bench at the locked corners and at the passives-against-transistors crossings,
       loop row of the drawn integrator
   * - C8
     - Resistor widths and capacitor sizes that the kit's generators do not draw, and an
       unused VBNC branch.
     - blocks layout
     - Every res_high_po is 0.35, 0.69 or 1.41 um wide and every MIM unit at most 30 um
       a side. VBNC and its branch are removed.
     - layout DRC and LVS of the drawn integrator
   * - P1
     - With the integrator drawn, command benches would go on simulating its schematic.
     - false figures after extraction
     - tbq_integrator is a cell of the models configuration with its layout and
       ``parasitics = "c"``, listed in every command bench, and ``benches/sequence.py``
       stops when a drawn cell is missing from the bench's netlist.
     - ``tests/test_sequence.py``, the func, wakeup and supply benches
   * - P2
     - The extracted netlist is flat, so inner probes and nodesets lose their nets.
     - voids rows after extraction
     - The virtual grounds and every probed net are labelled on metal, inner-device
       margins come from ``signoff sim --schematic``, and the nodesets are solved from the
       extracted netlist. The layout fault is a connectivity slip aimed at LVS.
     - ``tests/test_nodeset.py``, ``make margins`` and the layout fault
   * - P3
     - The active-current row passed a filter whose RUN never rose.
     - a row passes on a broken circuit
     - See C5. The supply bench checks the working point over its averaging window.
     - ``tests/test_measure.py``, supply bench row i_active
   * - P4
     - A model bench that takes its dynamic range in the same run as its f0 agreement
       loses model_f0 at every corner when the noise-cell check fails, and benches share
       no results.
     - voids model_f0
     - The model bench runs its own VTUNE search, prints f0_err_pct first and runs its
       noise part last. A failed noise check or noise run prints a plain note and no
       dr_bp_db, and f0_err_pct stands.
     - model bench rows model_f0 and dynamic_range, ``tests/test_noise.py``
   * - D1
     - The tuned f0 sat 5 % under the ideal G/2piC, and the benches' ideal biquad took the
       schematic C while the filter ran on the extracted one, with 55 fF a unit more than
       the kit model of each 25 um MIM unit.
     - the ideal comparison off by 5 %, a later capacitor ratio off by an unsettled term
     - The term was settled on four lone units: it is the metal4 strap over the bottom plate,
       which the tech file's plane order leaves unshielded in extraction, and silicon does
       not have it. The ideal biquad now takes C from an unpowered integrator of the
       netlist simulated. Nothing in the design was changed for the term.
     - tune bench figures ideal_f0_khz and integrator_c_pf, noise bench figure
       vn_bp_ideal_uv, which no row judges; the runs in the design notes (Capacitor
       extraction)
   * - D2
     - Q lands near 10 because two terms of about 10 % cancel, and Q follows the op-amps'
       bandwidth, which spans 34 to 98 MHz.
     - Q at the bandwidth extremes unknown
     - The Q budget is written down from runs at tt, and Q was run at the two crossings of
       lowest and highest op-amp bandwidth: 10.22 and 10.08.
     - tune bench row q at the four corners; the crossing runs in the design notes (Q
       budget), once, outside CI
   * - D3
     - PSRR is 62 dB with no mismatch, set by EN beside vgn in the drawn integrator, and
       the bench ran only with mismatch, so the systematic path looked like spread.
     - a layout fault on the highest-impedance node
     - A nominal PSRR row beside the mismatch row, and the integrator redrawn with its
       halves mirrored, VSSA shields beside both virtual grounds and no logic line beside
       either. EN now couples 0.21 fF to each virtual ground.
     - psrr bench, project row psrr_nominal at tt (at least 80 dB) and the specification's
       row psrr; ``make capacitance``
   * - D4
     - The capacitor array's trunks rise on one side, so vgn and vgp and the crossed output
       couplings differ by 30 to 40 %, and the Czarnul quad has no dummies.
     - erodes Q, HD2 and offset matching
     - The trunks rise in the order OUTP, vgn, VSSA, vgp, OUTN about a central VSSA trunk,
       the halves are mirror images, and the quad has a ring of 12 dummy devices. The
       extracted p and n capacitances agree within 0.1 %.
     - ``make capacitance``, which fails beyond 5 %, outside CI; DRC and LVS in the
       sign-off of tbq_integrator
   * - D5
     - At every wake-up both integrators' outputs reached VDDA for 1 to 3.5 us after RUN, and
       no bench looked.
     - a latch on every start
     - The latch began with charge sharing onto the shared bias lines as RUN closed the
       op-amps' local bias switches, shown with waveforms. The op-amps now start with the
       bias cell on BIAS_EN, RUN opens the capacitor shorts through the integrator's RESET
       pin, and each op-amp holds its cascode gate at VSSA in power-down. After RUN the
       outputs stay within 0.49 to 0.61 V at the four corners. At ss_hot the summer's
       output reaches VCM only 0.5 us before RUN, so N1 has no margin there.
     - wakeup bench, which fails when an output leaves VCM +- 0.6 V after RUN, and its
       tests in ``tests/test_measure.py``; row wakeup at every corner
   * - D6
     - The 74 to 80 us wake-up is the Q 10 ring-down of the bench's offset case.
     - little margin for a tuning loop's acquisition
     - DAMP from the control logic joins a pair of unit cells to G4 from BIAS_EN until
       N3 = 16 cycles after RUN, which spoils Q to about 0.9. N1 stays 8, since at ss_hot
       the summer's output reaches VCM only just before RUN. The wake-up is now 10 to
       17 us at tt and ss_hot on the schematic.
     - wakeup bench row wakeup, with the window check of D5; the model's wake-up beside
       it
   * - D7
     - The noise bench integrated at 20 points a decade, 0.27 dB low for the filter and
       0.93 dB low for the ideal biquad.
     - DR and the ideal comparison biased
     - 100 points a decade for both.
     - noise bench and the model bench's noise part
   * - D8
     - With the summer's LP cell missing, model_f0 still passed and the model's DR read a
       met 70.4 dB.
     - the specification's model fault not built
     - The model's Q is the project row model_q, 9 to 11 at every corner, from a short
       bench of the blocks that Q needs and then the model (``benches/model.py q``). The
       planted fault summer_low_cell_missing is aimed at it.
     - model_q bench, row model_q at every corner, and the fault
       summer_low_cell_missing, which the sign-off runs at every corner
   * - D9
     - The model's wake-up was 18 to 20 us against the transistors' 78 to 80 us.
     - a model figure 4 times off
     - The model wakes through the control logic's counts, its states start after
       the lone blocks' start-up delay, and it rings down from the wakeup bench's two
       cases, zero input and 16.7 mV, taking the later.
     - model bench figure t_wake_us beside row wakeup in the datasheet's model table,
       and ``tests/test_model.py`` against the linear ring-down
   * - D10
     - The model's HD2 was always about 0 and its HD3 -60.4 dB against the transistors'
       -72.6 dB.
     - THD and DR from the model not the circuit's
     - The cell's curve is fitted to fifth order over the swing used, the summer
       inverts its G6 cells, HD2 comes only from a sample's mismatch, and each output clips
       at its measured limit.
     - model bench figure thd_lp_db beside row thd in the datasheet's model table,
       and ``tests/test_model.py``, where the third harmonic at 1 % is a listed miss of its
       first-order estimate
   * - D11
     - The model's offset came from the whole filter and was always 0 with no mismatch.
     - the offset parameter not from a block
     - Each op-amp's input offset from the lone blocks of the same sample, times
       its gain to LP, plus the input common-mode term.
     - ``make model_offset``, five samples at tt beside the offset bench, once, outside
       CI, recorded in the design notes (Model)
   * - D12
     - The logic bench overrode N1 and N2, so the RTL's own defaults were never checked.
     - a slip in the delivered RTL passes
     - The bench runs the RTL's defaults and checks bias_en, run, ready and damp against
       the datasheet's counts, which one file holds and a unit test keeps equal to the
       RTL's. N2 set to 16 in a scratch copy of the RTL gave 5 failures, before damp and
       N2 = 32.
     - logic bench row logic_bench
   * - D13
     - The transistors' dynamic range is 68.4 to 70.3 dB, and HP clips against VSSA
       before BP reaches 1 % THD.
     - the stretch row has no margin
     - C 50 pF a side with every cell 2.5 times wider, and the summer's CMFB sense
       devices at W 15 um L 2 um. The transistors' figure is measured by a level sweep
       beside the model's, and both are above 71.5 dB at the four corners.
     - ``make dynamic-range``, outside CI, and the model bench's stretch row dynamic_range
   * - T1
     - A tuning loop whose error stage integrates with no reset rings at 1.2 % of f0 for
       400 us.
     - the loop's f0 row fails
     - The error stage is dumped after every update, so the VTUNE driver is the only
       integrator.
     - pending: the tuning loop is not built, rows f0_loop and pm_loop
   * - T2
     - An empty hold capacitor starts VTUNE under VB, where the summer's G6 loop latches.
     - wake-up with the loop fails
     - The hold is preset above VB_I at every BIAS_EN and clamped, and joined to the gates
       only once settled.
     - pending: the tuning loop is not built
   * - T3
     - A clock that stops while UPDATE is high, a TUNE_EXT toggle or PD during an update
       leaves VTUNE unbounded with READY high.
     - f0 silently wrong
     - UPDATE is a one-shot, a clock-loss detector holds the error stage in reset, pd
       clears update first and TUNE_EXT is sampled only at the release of PD.
     - pending: the tuning loop is not built
   * - T4
     - Damping chains 2.5 times shorter of the wider unit give Qd 3.7.
     - Q and gain rows fail
     - Chains of 18 and 21 of the wider unit, and a 110 pF gate load budgeted for the
       VTUNE driver. Q stays 9.9 to 10.4 at the four corners with the integrators
       extracted.
     - tune bench rows q and q_mismatch; the VTUNE driver's load is pending, since the
       tuning loop is not built
   * - T5
     - The loop's transients would add 8 minutes to CI.
     - the 30-minute aim missed
     - The wakeup, func and supply benches run with the loop acquiring, and the loop's rows
       come from one short bench.
     - pending: the tuning loop is not built
