# laidecon

laidecon is one charge-readout channel on SKY130 1.8 V devices for the front end of a duty-cycled radiation monitor. A charge-sensitive amplifier (CSA) integrates the detector's charge, a deconvolution filter cancels the slow ion tail of a gas proportional counter, a CR-RC2 shaper with pole-zero cancellation forms a 200 ns semi-Gaussian pulse, and a track-and-hold keeps its peak for the system to read. A beta-multiplier reference biases every block, and a small SystemVerilog sequencer wakes the channel from power-down. In the gas range the filter brings the baseline back within 2% of the peak from 1 to 10 us after the peak. In the solid-state range the filter is bypassed and the feedback capacitor doubles.

```
        det 10 pF                                                        2 pF
 in ──┬───── csa ───────── deconv ─────────── shaper ─────── trackhold ──── out
      │      Cf 0.2/0.4 pF  summing OTA         CR-RC2, tp 200 ns  switch, 1.2 pF,
      │      Rf: R + divider  K0 + K1/(1+sT1)   Rpz: R + divider   follower
      │       ^ reset          + K2/(1+sT2)
      │                        ^ clamp ^ bypass                      ^ hold
  sequencer (clk, en, range) ── bias_en, reset, clamp, range_q, ready
  bias: beta multiplier, start-up, ib_* sinks, vref_dec, vref_sh
```

## Results

Every figure below comes from transistor-level simulation in ngspice, with the deconvolution filter drawn and extracted (capacitance only) and the other blocks as schematics with estimated wire loads, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high), ff_hot (ff, 1.9 V, 85 C, low) and ss_cold_rclow (ss, 1.7 V, -20 C, resistors and capacitors low). Mismatch runs 30 fixed-seed samples for the baseline at tt, and for the gain and the CSA's operating margin at ff_hot and ss_cold. Every bench runs the nominal peaking-time code, except the trim bench, which searches its own. The wake, wake_si and range benches run the sequencer's routed gate-level Verilog in Icarus through d_cosim, with the kit's cell models, while the channel stays on transistors. The power bench adds the routed gates' own supply current, from a run of the gates alone as the kit's standard-cell SPICE with the same inputs. The model row compares the real-number model with the transistors at each corner, logic_bench comes from the sequencer's testbenches in Icarus, and logic_slack, logic_violations and logic_gates (the same testbench on the routed gates) from the OpenROAD flow. ENC is an estimate from `.noise`, because ngspice's devices are silent in transient. The table is written by `tools/results_table.tcl` from the report of the run it names.

<!-- results begin: written by tools/results_table.tcl -->
Configuration `laidecon`:

| Row | Status | Figure |
|---|---|---|
| function_typical | pass | 5.0191 mV/fC (at least 4.5, at most 5.5) at tt |
| function | pass | 3.78964 mV/fC (at least 3.75, at most 6.25) at ss_cold_rclow; 4 values from 3.7896 to 5.0191 |
| enc | fail | 1958.21 e- rms (at most 1200) at ff_hot; 4 values from 1406.1 to 1958.2, 4 outside |
| baseline | pass | 0.638671 % of peak (at most 2) at ss_cold; 4 values from 0.21696 to 0.63867 |
| baseline_mismatch | pass | 0.445773 % of peak (at most 2) at tt sample 28; 30 values from 0.16609 to 0.44577 |
| inl_gas | pass | 0.42484 % of full scale (at most 1) at ss_cold_rclow; 4 values from 0.15396 to 0.42484 |
| inl_si | pass | 0.628362 % of full scale (at most 1) at ss_cold; 4 values from 0.2566 to 0.62836 |
| wake | pass | 15.26 us (at most 25) at tt; 4 values from 15.26 to 15.26 |
| wake_baseline | pass | 0.607322 % of full scale (at most 1) at ss_cold; 4 values from 0.28843 to 0.60732 |
| active_power | pass | 0.788527 mW (at most 0.8) at tt |
| powerdown | pass | 0.0464561 uA (at most 1) at tt |
| stability | pass | 54.3797 deg (at least 45) at ss_cold_rclow; 4 values from 54.38 to 61.25 |
| startup | pass | 1 (at least 0.95, at most 1.05) at tt; 4 values from 1 to 1 |
| model | pass | 0.289975 % of peak (at most 0.5) at ss_cold_rclow; 4 values from 0.17471 to 0.28997 |
| logic_bench | pass | 0 (at most 0) at tt |
| logic_slack | pass | 0.1669 ns (at least 0) at tt |
| logic_violations | pass | 0 (at most 0) at tt |
| wake_si | pass | 15.26 us (at most 25) at tt; 4 values from 15.26 to 15.26 |
| wake_si_tracking | pass | 0.416478 % of full scale (at most 1) at ss_cold; 4 values from 0.035927 to 0.41648 |
| wake_event | pass | 0.371285 % (at least -2, at most 2) at ss_cold_rclow; 4 values from -0.040832 to 0.37128 |
| range_to_gas | pass | -0.204481 % (at least -2, at most 2) at ss_cold; 4 values from -0.20448 to 0.18825 |
| range_to_si | pass | 0.15091 % of full scale (at most 1) at ss_cold; 4 values from 0.04529 to 0.15091 |
| pz_tail_10 | pass | 0.117389 % of peak (at least -0.5, at most 0.5) at ff_hot; 4 values from 0.012143 to 0.11739 |
| pz_tail_50 | pass | 0.100335 % of peak (at least -0.5, at most 0.5) at ff_hot; 4 values from -0.061326 to 0.10033 |
| pz_tail_100 | pass | 0.0958796 % of peak (at least -0.5, at most 0.5) at ff_hot; 4 values from -0.040075 to 0.09588 |
| model_parameters | pass | 0 % (at most 1) at tt |
| logic_gates | pass | 0 failures (at most 0) at tt |
| drift | pass | 0.0192971 % of full scale (at least -0.1, at most 0.1) at ss_cold; 4 values from -0.0025303 to 0.019297 |
| function_mismatch | pass | 4.32916 mV/fC (at least 3.75, at most 6.25) at ss_cold sample 29; 60 values from 4.3292 to 4.9271 |
| csa_dc_margin | pass | 89.4971 mV (at least 50) at ss_cold sample 4; 60 values from 89.497 to 136.25 |
| csa_swing_margin | pass | 99.2793 mV (at least 50) at ss_cold; 4 values from 99.279 to 115.95 |
| range_event | pass | 0.0893608 % (at least -2, at most 2) at ff_hot; 4 values from -0.061679 to 0.089361 |
| range_tracking | pass | 0.106024 % of full scale (at most 1) at ss_cold; 4 values from 0.015932 to 0.10602 |
| trim_peak | pass | 249 ns (at least 240, at most 280) at ss_cold_rclow; 4 values from 249 to 265 |
| trim_peak_other | pass | 246 ns (at least 240, at most 280) at ff_hot; 4 values from 246 to 270 |
| trim_gain | pass | 6.03072 mV/fC (at least 3.75, at most 6.25) at ss_cold_rclow; 4 values from 4.349 to 6.0307 |
| trim_baseline | pass | 0.555419 % of peak (at most 2) at ss_cold; 4 values from 0.24406 to 0.55542 |
| trim_pz | pass | 0.161028 % of peak (at least -0.5, at most 0.5) at ff_hot; 4 values from -0.031406 to 0.16103 |
| inl_si_low_supply | pass | 0.487927 % of full scale (at most 1) at ff_hot vdd=1.7 |
| inl_gas_low_supply | pass | 0.340522 % of full scale (at most 1) at ff_hot vdd=1.7 |

| Stretch or reported row | Figure |
|---|---|
| enc_stretch | missed on the schematic: 1958.21 e- rms (at most 800) at ff_hot; 4 values from 1406.1 to 1958.2, 4 outside |
| baseline_stretch | met on the schematic: 0.216956 % of peak (at most 1) at tt |
| baseline_bypass | measured on the schematic: 7.01959 % of peak (no limit) at tt; 4 values from 5.1247 to 8.2615 |
| gain_ratio | measured on the schematic: 1.50211 (no limit) at tt; 4 values from 1.3027 to 1.6058 |
| powerdown_hot | measured on the schematic: 0.122493 uA (no limit) at tt temp=85 |
| enc_fast | measured on the schematic: 654.385 e- rms (no limit) at tt; 4 values from 565.72 to 743.43 |

Configuration `deconv`:

| Row | Status | Figure |
|---|---|---|
| baseline | pass | 0.638671 % of peak (at most 2) at ss_cold; 3 values from 0.21696 to 0.63867 |
| corners | pass | tt, ss_cold, ff_hot |

| Configuration | Check | Status |
|---|---|---|
| laidecon | lock | n/a |
| laidecon | logic | n/a |
| laidecon | liberty | n/a |
| laidecon | arcs | n/a |
| laidecon | reference | n/a |
| laidecon | spec | open |
| laidecon | rebuilt | n/a |
| laidecon | goals | n/a |
| laidecon | faults | pass |
| deconv | lock | n/a |
| deconv | drc | pass |
| deconv | lvs | pass |
| deconv | pex | pass |
| deconv | lef | n/a |
| deconv | spec | pass |
| deconv | rebuilt | n/a |
| deconv | goals | n/a |
| deconv | faults | pass |

Verdicts of that run: laidecon: OPEN, deconv: PASS.

Run: `bash .ci/run` on a clean clone of commit 31bb67e in a fresh temporary folder on 2026-12-24, with an empty HOME, running `signoff run` on signoff/laidecon.toml and signoff/deconv.toml at tt, ss_cold, ff_hot and ss_cold_rclow (the filter's own configuration at its three locked corners), `make test` beside them (245 passed, 0 failed), then `make plots-check` on the same run. With no shared folder beside the clone, signoff's lock check was not applicable there. Each figure is the worst over the corners and over the mismatch samples where a row has them. The run took 2650 s of wall time and 308 min of CPU time (304 min user, 4 min system) on 8 cores, so it misses the 20-minute wall-time target and the 90-minute CPU target, both listed in signoff/pending. It ended SIGNOFF OPEN for laidecon and SIGNOFF PASS for deconv. The one row marked fail, enc, is listed in signoff/pending as out of reach.
<!-- results end -->

## Set-up

You need the SKY130 kit under `PDK_ROOT`, the OpenROAD flow scripts under `FLOW_HOME` (OpenROAD, Yosys, KLayout), and ngspice, xschem, Magic, Icarus Verilog, gnuplot, Tcl 8.6 with tcllib, and `signoff` on the `PATH`. `make setup` installs the Debian packages that are missing and checks the rest. `signoff` is the project's sign-off: it runs the benches at every corner and holds each figure to the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make typ     # netlists, the sequencer, then every bench at the typical corner
make test    # the Tcl tests of the fit routine and the bench measurements
```

CI runs `bash .ci/run`, which installs what is missing, builds everything from source, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| in | analog in | detector input, positive charge; its DC is set by the CSA (0.82 V at tt, 0.63 V at ss_cold, 1.03 V at ff_hot) |
| out | analog out | tracked or held output, for a 2 pF load |
| hold | in | 1 holds the output, at the event's peaking time |
| clk | in | 10 MHz, needed only while waking or changing range. Stop clk while en is low. The power-down current (powerdown) is with clk stopped, and with clk running at 10 MHz it exceeds the 1 uA limit. |
| en | in | 1 active, 0 power-down; must be 0 while vdd rises |
| range | in | 0 gas (filter on, 0.2 pF), 1 solid-state (bypassed, 0.4 pF) |
| tp_trim0 to tp_trim3 | in | static peaking-time code, tp_trim0 the least significant bit; 6 is nominal, and the shaper's time constants run from 0.52 (code 0) to 1.72 (code 15) of nominal |
| ready | out | 1 once the channel has settled in the current range |
| vdd, vss | supply | 1.7 to 1.9 V |

Hold at 260 ns after the start of a gas event and at 200 ns after a fast charge in the solid-state range; these are the channel's typical peaking times. `ready` falls as soon as `range` differs from the range in use, without waiting for a clock edge.

## Make targets

| Target | What it does |
|---|---|
| `make typ` | every bench at tt, each its own run, side by side on `JOBS` processes (the machine's cores by default, one ngspice thread each), then a summary of the missed rows with each run's wall and CPU time; a row is marked extracted with the blocks that ran as drawn and extracted; the status is 0 only when every missed row stands in `signoff/pending` |
| `make corners MODE=gas` or `MODE=si` | the benches of one range at the four corners, side by side, with the same summary |
| `make wake` | power-down to ready at tt |
| `make test` | the Tcl tests |
| `make netlists` | xschem netlists of the cells |
| `make flow` (also `make rtl`) | the sequencer through the kit's stock OpenROAD flow (`flow/run.sh`, sky130hd), and its routed netlist as the kit's standard-cell SPICE in `build/gates/sequencer.spice` |
| `make layout` | the filter's core drawn by `layout/deconv.tcl` in Magic, as `build/layout/deconv.gds` |
| `make pex` | the filter extracted (capacitance only) and its baseline row rerun at every corner |
| `make layout-plot` | `doc/deconv_layout.png` from the built GDS |
| `make noise-breakdown CORNER=tt` | the noise at `out` by block and by device, also as e- of both ENC definitions |
| `make mismatch` | the baseline row over 300 mismatch samples at tt (about 10 minutes, outside CI) |
| `make crossings` | the short benches at every crossing corner at the nominal code, then at each crossing the trim search and the short benches again at the code it found (outside CI) |
| `make pileup` | a second full-scale charge 2, 5, 10 and 20 us after the first, in both ranges, at tt and ss_cold_rclow, with the smallest spacing for a 1% error (doc/pileup.rst, outside CI) |
| `make model-check` | the model bench at tt: the model's and the transistors' baseline residuals 1 us after the peak, and their difference |
| `make model-parameters` | refreshes `model/parameters_tt.txt`, the tt parameters that the sequencer's model testbench reads |
| `make model-inl`, `make model-train` | long records on the model: INL over 41 charges in each range, and 50 fC events at 10 kHz and 100 kHz (results in doc/model.rst) |
| `make enc-cdet` | ENC against detector capacitance, 5 to 30 pF at tt, and its slope in e- per pF (doc/enc_cdet.rst) |
| `make datasheet` | the datasheet's tables and plots from the last `signoff run`, `make enc-cdet` and `make noise-breakdown` |
| `make plots-check` | the datasheet's plots from the last `signoff run` into `build/plots_check`, leaving `doc/` as it is; CI runs it on its own run |

## Files

| Folder | Contents |
|---|---|
| cells/ | the five leaf cells as xschem schematics |
| layout/ | the Magic script that draws the filter's core, and its plot script |
| netlist/ | the channel above the cells, its control buffers and estimated wire loads |
| rtl/ | the wake-up sequencer |
| flow/ | the OpenROAD flow's configuration, constraints and run script for the sequencer |
| benches/ | ngspice decks, their Tcl measurements (`benches/post`, `benches/lib`), the stability, start-up, linearity and model benches, and the sequencer's testbenches (reset and sequence checks, and the sequencer around the channel model) |
| benches/blocks/ | block benches used while designing each cell, among them the track-and-hold's bench of lag, pedestal and droop (`signoff sim signoff/laidecon.toml trackhold`) |
| model/ | the channel's real-number SystemVerilog model, its block fits and long records, and the ion-tail fit routine |
| tools/ | the row summary of `make typ`, the noise breakdown, the crossing corners, the gate netlist's SPICE writer, the datasheet's tables, plots, ENC sweep and pile-up table, and the README's results table |
| tests/ | Tcl tests, their inputs in `tests/cases`, and the planted faults in `tests/faults` |
| signoff/ | the channel's configuration (`laidecon.toml`), the drawn filter's (`deconv.toml`), the locked limits (the sixteen-channel array's among them) and the pending list |
| doc/ | the datasheet and its plots, the model's guide, the design review table and the design notes |

## The filter fit

`tclsh model/fit_tail.tcl` returns the direct weight K0 and the two lowpass terms (K1, T1, K2, T2) of the deconvolution filter for the detector's t0 (option `-t0`, default 2 ns). It minimises the worst baseline excursion from 1 to 10 us after the peak, through an ideal CR-RC2 shaper, over a list of R C scales (`-scales`, default 0.75 to 1.3), because the filter's time constants and the shaper's move together over corners. `-k0min` and `-noise_weight` trade residual for a larger K0, which lowers the filter's noise gain. The cell uses K0 12/26, K1 5/26, K2 9/26 with T1 about 0.43 us and T2 about 4.3 us, from the default fit (worst ideal residual 0.30%).
