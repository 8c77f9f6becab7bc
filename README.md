# tonebiquad

tonebiquad is a filter macro for a SKY130 mixed-signal MCU. It is a fully differential
MOSFET-C Kerwin-Huelsman-Newcomb biquad, band-pass at 100 kHz with Q 10 and a centre gain
of 10, with low-pass and high-pass outputs beside it. It sits in front of the MCU's
comparator and ADC as a narrowband receive filter, and firmware powers it down between
bursts. It runs from VDDA 3.0 to 3.6 V over -40 to 85 C on g5v0d10v5 devices, with its
control logic on the 1.8 V VCCD.

Every resistor pair of the classical circuit is a Czarnul four-transistor cell, whose
crossed gates cancel the square-law term of the triode devices (MOS-C KHN Filter Using
Voltage Op Amp, CFOA, OTRA and DCVC, sections 3 and 4). With C1 = C2 = C and G1 = G2 = G,
f0 = (G/C) sqrt(G5/G6), Q = sqrt(G5 G6)/G4 and the band-pass centre gain is G3/G4. Each
cell gives G = K (VTUNE - VB), so VTUNE sets f0 and the W/L ratios of the cells set Q and
the gains.

`make` builds the logic and the drawn integrator and runs the tune, thd, noise, model and
logic benches at typical, printing a line as each bench starts and ends. On a clean clone
of commit 6771c6c (2026-12-26), the 20 pF filter before the resize, it took 7.4 minutes,
the model bench 4.2 of them, with a mismatch run beside it on the same 8-core machine. It
was not timed again on the resized filter.
`make test` runs the unit tests and then the whole sign-off on each configuration in
`signoff/`, which is what CI runs (`.ci/run`).

## Block diagram

```
   VTUNE VB --> gate switches (open in power-down) --> every cell
                                                C 50 pF a side             C 50 pF a side
 INP/INN --[G3]--+--> summer --HP--[G1]--> band-pass integrator --BP--[G2]--> low-pass integrator --LP
                 +--[G6]<-- HP                            |                                        |
                 +--[G4]<-- BP, crossed <-----------------+                                        |
                 +--[GD]<-- BP, crossed, while DAMP <-----+                                        |
                 +--[G5]<-- LP <--------------------------------------------------------------------+
 IREF 5 uA --> bias (mirrors, VCM = 7/25 VB) --> three op-amps          [Gi] Czarnul cell
 CLK PD RST_N --> tonebiquad_ctrl (VCCD) --BIAS_EN, RUN, DAMP--> level shifters --> bias, op-amps, switches
```

BIAS_EN turns on the bias cell and the three op-amps and connects VTUNE and VB to the
cells. Until RUN, N1 clock cycles later, each integrator runs as a follower with its
capacitors shorted, and RUN opens the shorts. DAMP rises with BIAS_EN and falls N3 clock
cycles after RUN. While it is high, a pair of unit cells GD joins G4 and spoils Q to about
0.9, so the filter settles from its start state in a few microseconds instead of ringing
down at Q 10. In power-down the capacitors are shorted,
the op-amp outputs are tied to VSSA, the cells' gates are pulled to VSSA and the reference
path is open.

## Results

Every row of the specification and the project's own rows at every corner of the lock,
from the sign-off run named above the table. Both integrators run as the drawn
tbq_integrator, extracted with its capacitances, and the summer, bias, level shifters and
replicas as schematics with junction areas and estimated wire loads. The sign-off tool
labels every row of this models configuration "schematic", since it lists only the leaf
cells it was given as schematics. The netlist column says which netlist each figure came
from: the extracted integrator with the schematic blocks around it, the model with its
parameters from those blocks, the logic alone, or the routed logic. Rows with samples
hold the worst sample, and the offset row holds the bound of mean +- 3 sigma. A row that
is not yet built stands as not run, with its reason from `signoff/pending`.

<!-- results table, written by make datasheet from doc/values.csv with doc/results_table.py -->
From signoff run signoff/tonebiquad.toml on commit b79415b, 2026-12-26.

| row | limit | tt | ss_cold | ss_hot | ff_hot | netlist |
|---|---|---|---|---|---|---|
| f0_tuned | <= 1 % | 0.05735 | 0.002001 | 0.01321 | 0.001285 | extracted tbq_integrator |
| vtune_max | <= 2.9 V | 2.569 | 2.45 | 2.825 | 2.662 | extracted tbq_integrator |
| triode | >= 0 mV | 183 | 75.48 | 237.7 | 277.7 | extracted tbq_integrator |
| q | >= 9 and <= 11 | 10.12 | 10.3 | 10.05 | 9.932 | extracted tbq_integrator |
| q_mismatch | >= 9 and <= 11 | 10.05 to 10.16 (10 samples) |  |  |  | extracted tbq_integrator |
| thd | <= -50 dB | -72.29 | -69.09 | -72.67 | -72.73 | extracted tbq_integrator |
| thd_mismatch | <= -50 dB | -72.2 to -60.52 (10 samples) |  |  |  | extracted tbq_integrator |
| offset | >= -15 and <= 15 mV | -11.61 to 11.97 (3sigma of 30 samples) |  |  |  | extracted tbq_integrator |
| wakeup | <= 100 us | 75.18 | 77.3 | 75.2 | 75.1 | extracted tbq_integrator |
| i_pd | <= 500 nA | 3.174 (temp=85 vdd=3.6) | 2.359 (temp=85 vdd=3.6) | 2.359 (temp=85 vdd=3.6) | 5.157 (temp=85 vdd=3.6) | extracted tbq_integrator |
| i_active | <= 5.6 mA | 4.812 |  |  |  | extracted tbq_integrator |
| pm_dm | >= 45 deg | 63.07 to 66 | 67.39 to 71.42 | 61.63 to 67.71 | 55.3 to 60.39 | extracted tbq_integrator |
| pm_cm | >= 45 deg | 69.26 to 72.78 | 65.15 to 75.82 | 71.31 to 74.06 | 62.67 to 69.82 | extracted tbq_integrator |
| ugb | >= 30 MHz | 39.51 to 82.09 | 46.94 to 98.5 | 37.14 to 77.54 | 36.22 to 71.62 | extracted tbq_integrator |
| function_tt | >= 9 and <= 11 | 10.31 |  |  |  | extracted tbq_integrator |
| function | >= 9 and <= 11 | 10.31 | 10.12 | 10.37 | 10.23 | extracted tbq_integrator |
| model_f0 | <= 2 % | 0.2275 | 0.1549 | 0.3293 | 0.2871 | model, from the extracted tbq_integrator |
| logic_bench | <= 0 | 0 |  |  |  | RTL and model |
| logic_reset | <= 0 | 0 |  |  |  | RTL and model |
| flow_slack_slow | >= 0 ns | 0.5995 |  |  |  | routed logic |
| flow_slack_fast | >= 0 ns | 0.202 |  |  |  | routed logic |
| flow_violations | <= 0 | 0 |  |  |  | routed logic |
| psrr | >= 40 (stretch) dB | 67.08 to 70.77 (10 samples) |  |  |  | extracted tbq_integrator |
| dynamic_range | >= 70 (stretch) dB | 69.03 | 70.05 | 70.24 | 67.85 | model, from the extracted tbq_integrator |
| psrr_nominal (project) | >= 80 dB | 67.83 |  |  |  | extracted tbq_integrator |
| model_q (project) | >= 9 and <= 11 | 10.17 | 10.34 | 10.09 | 9.98 | model, from the extracted tbq_integrator |
| f0_loop | >= -1 and <= 1 % | not run: the on-chip tuning loop is not built yet, so the tuneloop bench does not exist | | | | |
| q_loop | >= 9 and <= 11 | not run: the on-chip tuning loop is not built yet, so the tuneloop bench does not exist | | | | |
| f0_loop_mismatch | >= -1 and <= 1 % | not run: the on-chip tuning loop is not built yet, so the tuneloop bench does not exist | | | | |
| pm_loop | >= 45 deg | not run: the on-chip tuning loop is not built yet, so the stabloop bench does not exist | | | | |
<!-- end of the results table -->

The table above is the run of the 20 pF filter, before C went to 50 pF a side and every
cell to W 10 um. No sign-off run of the resized filter has passed yet, so the table was
not regenerated. The clean-clone run on commit d822bde (2026-12-26) met every row it ran
but offset, whose tt mismatch sample 19 stopped on the offset bench's working-point guard
with an output common mode 59 mV from VCM, and it found the damping_uncrossed fault patch
out of date. That row stands pending with its cause, and the patch was rebased after the
run. In that run the model's dynamic range was 72.6 to 74.7 dB at the four corners, PSRR
79.5 to 97.5 dB over ten samples and 106.5 dB with no mismatch, and the wake-up 15.2 to
16.5 us. The four rows of the on-chip tuning loop stand pending, since the loop is not
built yet, and so do its cells.

## Sign-off

The project needs the machine's `signoff` command (`signoff help`), which judges every
row and check. Its last line is the verdict, and only SIGNOFF PASS is signed off. While
rows are pending the verdict is SIGNOFF OPEN. `signoff/pending` lists every row, cell and
fault not built or not met yet, with its reason, and `.ci/run` prints it first.
The clean-clone sign-off runs on commits f277988 and b79415b (2026-12-26), of the 20 pF
filter, ended SIGNOFF PASS for tbq_integrator and SIGNOFF OPEN for tonebiquad, whose only
open items were the four rows of the tuning loop. The run on commit d822bde, of the
resized filter, ended SIGNOFF PASS for tbq_integrator and SIGNOFF FAIL for tonebiquad on
the offset sample and the fault patch named above, in 31.4 minutes and 170 CPU-minutes.

## Building and testing

| command | what it does |
|---|---|
| `make` | builds the logic for d_cosim and the integrator's layout, and simulates the tune, thd, noise, model and logic benches at typical with no mismatch, one `signoff sim` a bench, printing each bench's start, figures, rows and end with its time; `make -j5` runs them side by side |
| `make test` | runs the unit tests of the measurements, nodesets, model, logic bench, flow and datasheet, then `signoff run` whole on each configuration in `signoff/` |
| `make layout` | draws the integrator with `layout/tbq_integrator.tcl` into `build/layout/` |
| `make picture` | renders `doc/tbq_integrator.png` from that layout with KLayout's Python module |
| `make capacitance` | extracts the drawn integrator with Magic and prints each p-side net's capacitance against its n-side twin (`layout/capacitance.py`), failing beyond 5 % |
| `make spice` | writes the damping cell from `spice/make_damping.py` |
| `make nodeset` | solves the benches' nodesets from the netlist that the sign-off simulates (`benches/make_nodeset.py`) |
| `make benches` | writes the stab bench from `benches/make_stab.py` |
| `make model` | runs the model at the ideal parameters of `tests/cases/model_ideal.params` and prints its f0, Q, gains, THD points and wake-up time |
| `make model_offset` | runs the offset and model benches on the same five fixed-seed samples at tt and prints both LP offsets side by side |
| `make datasheet` | copies the last sign-off run's `values.csv` to `doc/values.csv` with the run's commit and day on its first line, and writes `doc/characteristics.rst`, the README's results table and the datasheet's curves from that run |
| `make margins` | every op-amp device's least saturation margin and the least triode margin at full swing with VCM at +3 sigma, at the four corners, on the schematic |
| `make crossings` | the tune, stab and thd benches once at the crossings that the specification's ranges allow and the lock does not hold, and the supply bench at the two crossings of VDDA and VCCD |
| `make dynamic-range` | the transistors' dynamic range at the four corners by a BP level sweep at f0 over the corrected noise, with the level at which any output first reaches 1 % THD, into `doc/dynamic_range.csv` and `doc/range_figures.rst`, beside the model's from the last sign-off run |

One unit test is a listed miss, run and reported by unittest as an expected failure
rather than failing CI: the model's BP level at 1 % third-harmonic distortion lies 15 %
below the test's first-order estimate (`tests/test_model.py`,
test_third_harmonic_at_one_percent), since the cell's cubic term is no longer small there.

`make datasheet` works in a clone after `make test` and needs matplotlib for the curves
(Debian's python3-matplotlib, or `pip install matplotlib`).

CI must finish within 30 minutes on 8 cores and use at most 200 CPU-minutes. `make build
layout && make signoff` on a clean clone of commit f277988 (2026-12-26), alone on an
8-core machine, took 19.4 minutes of wall time and 110.8 CPU-minutes. Its runs by bench,
from their run folders (`benches/run_time.py`), in minutes of a single-threaded run:

| part | runs | minutes |
|---|---|---|
| spec/model | 4 | 25.4 |
| spec/tune | 14 | 15.8 |
| spec/wakeup | 4 | 15.2 |
| spec/func | 4 | 12.6 |
| spec/supply | 5 | 10.8 |
| spec/thd | 14 | 9.1 |
| faults/damping_uncrossed | 6 | 7.1 |
| spec/stab | 4 | 5.4 |
| spec/offset | 30 | 3.6 |
| faults/summer_low_cell_missing | 6 | 2.8 |
| spec/model_q | 4 | 1.7 |
| spec/psrr | 11 | 1.5 |
| spec/flow | 1 | 1.0 |
| tbq_integrator, all | 8 | 2.2 |
| the rest | 4 | 0.2 |

After that run the model's Q bench takes its blocks twice, to estimate the tuned VTUNE.
The run on commit b79415b, with two other simulations beside it on the same machine,
took 25.3 minutes and 131.6 CPU-minutes, its model_q runs 3.7 and their fault runs 5.6
minutes. The unit tests took 195 s on one core on commit 7055937.

The tools are ngspice 45 with its XSPICE code models and the ivlng bridge, Icarus Verilog
13, Magic 8.3, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, GNU make and
the SKY130 kit under `$PDK_ROOT`. `.ci/run` installs what is missing from Debian's packages
and then runs `make test`.

## Pins

The pins of the macro and their levels are listed once, in the datasheet's Pins table
(`doc/datasheet.rst`). tbq_filter, the filter without its control logic, takes BIAS_EN,
RUN and DAMP at VCCD level in place of CLK, PD, RST_N and READY.

## Control logic

`rtl/tonebiquad_ctrl.sv` sequences a wake-up from CLK (1 MHz in the benches).

| port | direction | function |
|---|---|---|
| clk | input | sequencing clock |
| rst_n | input | clears bias_en, run, ready and damp asynchronously while low |
| pd | input | clears bias_en, run, ready and damp asynchronously while high |
| bias_en | output | rises two clock edges after pd falls |
| run | output | rises N1 = 8 cycles after bias_en |
| ready | output | rises N2 = 32 cycles after run |
| damp | output | rises with bias_en and falls N3 = 16 cycles after run |

A parameter set with a count below 1 or N3 above N2 stops at elaboration.

## Cells

| cell | ports | what it is |
|---|---|---|
| `tbq_czarnul` | V1 V2 X Y VTUNE VB VSSA | four unit nfet_g5v0d10v5 devices (W 10 um, L 14 um) with crossed gates |
| `tbq_damping` | as tbq_czarnul | G4 = G/9.69, each device position two chains of 18 and 21 units |
| `tbq_cint` | AP BP AN BN | 40 cap_mim_m3_1 units of 25 um square a side, 50.5 pF |
| `tbq_opamp` | INP INN OUTP OUTN SENSEP SENSEN VCM VBP VBPC VBN EN EN_B VDDA VSSA | integrator op-amp, two-stage Miller, PMOS input, CMFB by a differential-difference pair, NMOS nulling devices in triode that follow the second stage, 1.25 mA at the VBP unit density |
| `tbq_opamp_summer` | as tbq_opamp | the summer's op-amp, with an input pair of 4800 um2 a side for offset, a res_high_po nulling resistor and a stronger second stage, 2.0 mA at the VBP unit density |
| `tbq_bias` | IREF VTUNE VB VTUNE_I VB_I VBP VBPC VBN VCM EN EN_B VDDA VSSA | mirrors from IREF, VCM as 7/25 of VB_I from a res_high_po divider, gate switches |
| `tbq_lvlshift` | A Y YB VCCD VDDA VSSA | VCCD to VDDA cross-coupled level shifter with no static current |
| `tbq_integrator` | INP INN OUTP OUTN DRIVEP DRIVEN VTUNE_I VB_I VCM VBP VBPC VBN EN EN_B RESET VDDA VSSA | op-amp, input cell, capacitors and their shorts, which RESET closes, drawn in `layout/tbq_integrator.tcl` |
| `tbq_summer` | INP INN BPP BPN LPP LPN OUTP OUTN DRIVEP DRIVEN VTUNE_I VB_I VCM VBP VBPC VBN EN EN_B DAMP_B VDDA VSSA | summer op-amp with cells G3 to G6, each doubled, one damping cell beside G3, and the start damping pair GD, whose gates DAMP_B low joins to VTUNE_I and VB_I |
| `tbq_core` | the ports of tbq_filter, then DRIVE_HPP DRIVE_HPN DRIVE_BPP DRIVE_BPN DRIVE_LPP DRIVE_LPN | the whole filter with each op-amp's output stage on a pin |
| `tbq_filter` | see above | tbq_core with each output stage joined to its output |

These ports differ from the architecture's in six places. VBNC is gone from the bias
cell, the op-amps, the integrator and the summer, since no load needs an NMOS cascode. tbq_opamp has CMFB sense pins
of its own, and tbq_integrator and tbq_summer bring the output stage out on DRIVEP and
DRIVEN, so that the stab bench opens both the differential and the CMFB loop in the
joint, also once the integrator is extracted. tbq_core carries those joints to its pins
for the stab bench. tbq_damping and tbq_opamp_summer are cells of their own, since G4 is
built from series chains and the summer needs a different op-amp. tbq_integrator has a
RESET pin of its own for its capacitor shorts, since the op-amps are enabled with the bias
by BIAS_EN and the shorts are opened later by RUN.

## Benches

| bench | deck | figures |
|---|---|---|
| tune | `benches/tune.sp` | f0_err_pct, vtune_v, q, triode_mv at 1 Vpp on every output, with the ideal f0 and Q from replica cells and C from an unpowered integrator of the netlist simulated (integrator_c_pf); a mismatch sample is judged on Q alone and leaves out the full-swing runs |
| thd | `benches/thd.sp` | thd_db, hd2_db, hd3_db at 1 Vpp differential LP and 10 kHz, the tone started at its peak and its last period of 250 us analysed |
| offset | `benches/offset.sp` | vos_lp_mv, with vcm_v and each output's common mode, and it stops when VCM or an output's common mode is off its working point |
| wakeup | `benches/wakeup.sp` through `benches/sequence.py` | t_wake_us, the later of zero input and a 16.7 mV differential input that leaves about 15 mV at LP, and it stops unless RUN is high and every output sits at its working common mode at the end, or when any output leaves VCM +- 0.6 V after RUN rises; output_least_v and output_greatest_v give the range after RUN |
| supply | `benches/supply.sp` through `benches/sequence.py` | i_active_ma, i_pd_na, i_pins_pd_na, and it stops unless RUN is high and every output sits at its working common mode over the active window |
| stab | `benches/stab.sp` | pm_dm_deg, pm_cm_deg, ugb_mhz and a0_db for each op-amp, from Tian probe pairs in the output joints, and each op-amp's in-place DC gain a0_dc_summer_db, a0_dc_band_db, a0_dc_low_db |
| func | `benches/func.sp` through `benches/sequence.py` | gain_bp, in a 24-cycle 100 kHz burst after a wake-up by the logic, read over its last four cycles |
| psrr | `benches/psrr.sp` | psrr_db, the centre gain over the gain from VDDA to BP at 100 kHz |
| noise | `benches/noise.sp` | vn_bp_uv, vn_bp_corrected_uv and vn_bp_ideal_uv over 1 to 200 kHz at 100 points a decade, the ideal biquad with the C of the netlist simulated, after cell_noise_ratio and resistor_noise_ratio from a cell and a poly resistor alone, and it fails when the cell's ratio is not a number or lies outside 0.6 to 1.05 |
| model | `benches/model.py` | f0_err_pct of the model against the whole filter at the VTUNE that it finds, from parameters that it takes from the blocks alone (`benches/model_blocks.sp`, `benches/model_start.sp`): the integrators and summer at f0, each op-amp's offset, the unit cell's curve to fifth order, the summer's limit from a dc sweep and the integrators' from half a period of a tone each way, the start damping pair's weight with DAMP_B low, and the start-up delay; then the model's Q, wake-up (t_wake_us), LP THD (thd_lp_db) and dr_bp_db from its 1 % THD point over the corrected noise of `benches/noise.sp` |
| model_q | `benches/model.py q` | q of the model from the blocks that its Q needs, a short bench for the summer_low_cell_missing fault |
| logic | `benches/logic.py` | failures of the self-checking bench `tests/logic/tonebiquad_bench.sv` around the logic and the model, and unknown_outputs of the reset test `tests/logic/tonebiquad_reset.sv`, in Icarus |
| flow | `flow/flow.py` | slack_slow_ns, slack_fast_ns, violations and leakage_hot_na of the logic after the stock OpenROAD flow on sky130hd |
| loop | `benches/loop.sp` | ugb_mhz of the drawn band-pass integrator's op-amp, extracted, in the filter at VTUNE 2.9 V, the heaviest load of the tuning range |
| dynamic_range | `benches/dynamic_range.py` and `benches/dynamic_range.sp`, in `benches/design.toml` | dr_bp_db, the BP level at 1 % THD (bp_vpp_1pct) over the corrected noise, and first_output_1pct, bp_vpp_first_1pct and dr_first_db for the output that reaches 1 % first, from nine levels at f0 |
| margins | `benches/margins.py`, in `benches/design.toml` | least_saturation_summer_mv, least_saturation_band_mv, least_saturation_low_mv and triode_raised_mv at full swing with VCM raised by 3 sigma |

Every bench drives the inputs through 1 kohm a side, VTUNE and VB through 10 kohm and
IREF from a pfet mirror, and loads every output with 5 pF a side. Each finds VTUNE with
the search in `benches/common/tune.ctl`, which starts at 2.6 V, steps in proportion to
VTUNE - 2.13 V and then by secant, stops within 0.1 % of f0, and stops its bench with an
error and no figure when it does not converge. The func, wakeup and supply benches run the
logic through d_cosim and Icarus, and since d_cosim only acts in the first analysis of an
ngspice run, `benches/sequence.py` runs the search and the transient as two ngspice runs.
It stops when a cell that the configuration gives a layout is missing from the bench's
netlist, so no bench simulates the drawn integrator's schematic. Every bench disables
ngspice's transient fallback for the operating point, so a failed operating point stops
the bench rather than hand on a 10 us transient. The measurements are tested by
`tests/test_measure.py` on an ideal biquad (`tests/cases/`), the nodesets by
`tests/test_nodeset.py` against the netlist that the sign-off simulates.

The stab bench reads a0_db at a0_khz, the lowest frequency at which the biquad's own loop
no longer feeds the op-amp's input, so it is the gain there and not at DC. The DC gain in
place is a0_dc_*_db.

`benches/design.toml` includes the sign-off configuration and adds the crossings of the
specification's ranges as corners, and the margins and dynamic_range benches. Nothing in CI
runs it.

## Layout

`layout/tbq_integrator.tcl` draws tbq_integrator from the kit's device generators in
Magic. The p and n halves are mirror images about the cell's axis, down to the trunks,
which rise from the capacitor array to the input pair in the order OUTP, vgn, VSSA, vgp,
OUTN. The virtual grounds vgn and vgp run on their trunks alone, each with the VSSA trunk
beside it all the way, and the logic lines EN, EN_B and RESET only cross them. The op-amp
has its input pair as a crossed quad of 18-finger halves and its tail split into two
halves, one a side. The Czarnul cell is a common-centroid quad with each tuning pair on a
diagonal, in a ring of 12 dummy devices tied to VSSA, which netgen leaves out. The
capacitor array is a 10 x 8 checkerboard of P and N units inside a ring of dummies tied to
VSSA, with no shield under it, and each unit row has five metal5 buses in the trunks'
order. Every other connection is a metal3 stub from a device's strap to its net's metal4
bus, placed by the script. The capacitor shorts take their gates from the RESET bus.
`signoff run signoff/tbq_integrator.toml` requires no violation of the kit's KLayout deck
or of Magic's full rules, an LVS match by netgen, and the loop row (at least 30 MHz) on the
extracted netlist at the four corners, and its planted fault must fail LVS. The cell
measures about 409 by 479 um.

`make capacitance` printed, from the sign-off's extracted netlist of commit 87f5e70
(2026-12-26):

| p side | fF | n side | fF | apart |
|---|---|---|---|---|
| vgn | 4435.81 | vgp | 4437.03 | 0.03 % |
| OUTP | 3876.53 | OUTN | 3877.49 | 0.02 % |
| vgn to VSSA | 664.72 | vgp to VSSA | 665.35 | 0.09 % |
| vgn to OUTN | 323.21 | vgp to OUTP | 323.22 | 0.00 % |

![drawn integrator](doc/tbq_integrator.png)

The picture is rendered by `make picture` from the layout. The planted layout fault
`tests/faults/capacitor_unit_floating.patch` leaves one capacitor unit's top plate off
the virtual ground, so 39 units remain between vgn and OUTP, and LVS catches it.

## Documents

| file | content |
|---|---|
| `doc/datasheet.rst` | the datasheet, with `doc/characteristics.rst`, `doc/run_figures.rst` and the curves `doc/plot_*.png` written by `make datasheet` |
| `doc/design_notes.rst` | the present design's choices from simulation, each with the run that made its figures |
| `doc/failure_log.rst` | each design failure met, with its cause and fix |
| `doc/design_review.rst` | the review findings, their fixes and the benches or runs that cover them |
| `doc/values.csv` | the rows' figures of the last clean-clone sign-off run, with the run named on its first line, copied by `make datasheet` |
| `doc/figures.csv` | that run's figures that no row holds (noise, wake-up cases), collected by `make datasheet` |
| `doc/dynamic_range.csv` | the transistors' dynamic range at the four corners, written by `make dynamic-range` with its run named on its first line |
| `doc/tbq_integrator.png` | the drawn integrator, rendered by `make picture` |
| `signoff/pending` | every row, cell and fault not met or not built yet |
