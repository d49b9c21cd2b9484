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

Every figure below comes from transistor-level simulation in ngspice, with the deconvolution filter drawn and extracted (capacitance only) and the other blocks as schematics with estimated wire loads, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, low), with 30 fixed-seed mismatch samples for the baseline at tt. ENC is an estimate from `.noise`, because ngspice's devices are silent in transient. The table is written by `tools/results_table.tcl` from the report of the run it names.

<!-- results begin: written by tools/results_table.tcl -->
| Row | Status | Figure |
|---|---|---|
| function_typical | pass | 4.75355 mV/fC (at least 4.5, at most 5.5) at tt |
| function | pass | 4.13721 mV/fC (at least 3.75, at most 6.25) at ss_cold; 3 values from 4.1372 to 4.7535 |
| enc | fail | 2686.06 e- rms (at most 1200) at ff_hot; 3 values from 1854.1 to 2686.1, 3 outside |
| baseline | pass | 1.13794 % of peak (at most 2) at ss_cold; 3 values from 0.31772 to 1.1379 |
| baseline_mismatch | pass | 1.89709 % of peak (at most 2) at tt sample 18; 30 values from 0.35616 to 1.8971 |
| inl_gas | pass | 0.872661 % of full scale (at most 1) at ff_hot; 3 values from 0.041704 to 0.87266 |
| inl_si | pass | 0.38113 % of full scale (at most 1) at ff_hot; 3 values from 0.075546 to 0.38113 |
| wake | pass | 12.26 us (at most 25) at ss_cold; 3 values from 12.16 to 12.26 |
| wake_baseline | pass | 0.0487524 % of full scale (at most 1) at tt; 3 values from 0.020257 to 0.048752 |
| active_power | pass | 0.766203 mW (at most 0.8) at tt |
| powerdown | pass | 0.960537 uA (at most 1) at tt |
| stability | pass | 49.3859 deg (at least 45) at tt; 3 values from 49.386 to 54.709 |
| startup | pass | 1 (at least 0.95, at most 1.05) at tt; 3 values from 1 to 1 |
| model | fail | there is no [[bench]] named model yet |
| logic_bench | pass | 0 (at most 0) at tt |
| logic_slack | fail | there is no [[bench]] named flow yet |
| logic_violations | fail | there is no [[bench]] named flow yet |
| wake_si | pass | 12.26 us (at most 25) at tt; 3 values from 12.26 to 12.26 |
| wake_si_tracking | fail | 12.1781 % of full scale (at most 1) at ss_cold; 3 values from 0.056219 to 12.178, 2 outside |
| wake_event | pass | -0.180607 % (at least -2, at most 2) at ss_cold; 3 values from -0.18061 to 0.058733 |
| pz_tail_10 | pass | -0.162877 % of peak (at least -0.5, at most 0.5) at ss_cold; 3 values from -0.16288 to 0.062161 |
| pz_tail_50 | pass | -0.0807843 % of peak (at least -0.5, at most 0.5) at ss_cold; 3 values from -0.080784 to 0.043886 |
| pz_tail_100 | pass | 0.0475507 % of peak (at least -0.5, at most 0.5) at ff_hot; 3 values from -0.022522 to 0.047551 |

| Stretch or reported row | Figure |
|---|---|
| enc_stretch | missed on the schematic: 2686.06 e- rms (at most 800) at ff_hot; 3 values from 1854.1 to 2686.1, 3 outside |
| baseline_stretch | met on the schematic: 0.554978 % of peak (at most 1) at tt |
| baseline_bypass | measured on the schematic: 7.25208 % of peak (no limit) at tt; 3 values from 6.1308 to 8.6506 |
| gain_ratio | measured on the schematic: 1.56059 (no limit) at tt; 3 values from 1.3619 to 1.6426 |
| powerdown_hot | measured on the schematic: 1.16631 uA (no limit) at tt temp=85 |

Verdict of that run: OPEN.

Run: `bash .ci/run` on a clean clone of commit 436d31b on 2026-12-22, with `signoff run signoff/laidecon.toml` at tt, ss_cold and ff_hot. Each figure is the worst over the corners (and over the 30 mismatch samples for baseline_mismatch), from the schematics. The whole CI run took 128 s of wall time and 10 min 15 s of CPU time (9 min 57 s user, 18 s system) on 8 cores. Rows marked fail are listed in signoff/pending with their reasons.
<!-- results end -->

## Set-up

You need the SKY130 kit under `PDK_ROOT`, and ngspice, xschem, Icarus Verilog, Tcl 8.6 with tcllib, and `signoff` on the `PATH`. `signoff` is the project's sign-off: it runs the benches at every corner and holds each figure to the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make typ     # netlists, the sequencer, then every bench at the typical corner
make test    # the Tcl tests of the fit routine and the bench measurements
```

CI runs `bash .ci/run`, which installs what is missing, builds everything from source, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| in | analog in | detector input, DC about 1.2 V, positive charge |
| out | analog out | tracked or held output, for a 2 pF load |
| hold | in | 1 holds the output, at the event's peaking time |
| clk | in | 10 MHz, needed only while waking or changing range |
| en | in | 1 active, 0 power-down; must be 0 while vdd rises |
| range | in | 0 gas (filter on, 0.2 pF), 1 solid-state (bypassed, 0.4 pF) |
| ready | out | 1 once the channel has settled in the current range |
| vdd, vss | supply | 1.7 to 1.9 V |

Hold at 260 ns after the start of a gas event and at 200 ns after a fast charge in the solid-state range; these are the channel's typical peaking times. `ready` falls as soon as `range` differs from the range in use, without waiting for a clock edge.

## Make targets

| Target | What it does |
|---|---|
| `make typ` | every bench at tt, then a summary of the missed rows; the status is 0 only when every missed row stands in `signoff/pending` |
| `make corners MODE=gas` or `MODE=si` | the benches of one range at every corner, with the same summary |
| `make wake` | power-down to ready at tt |
| `make test` | the Tcl tests |
| `make netlists`, `make rtl` | xschem netlists of the cells, the sequencer for d_cosim |
| `make layout` | the filter's core drawn by `layout/deconv.tcl` in Magic, as `build/layout/deconv.gds` |
| `make pex` | the filter extracted (capacitance only) and its baseline row rerun at every corner |
| `make layout-plot` | `doc/deconv_layout.png` from the built GDS |
| `make noise-breakdown CORNER=tt` | the noise at `out` by block and by device, also as e- of both ENC definitions |
| `make mismatch` | the baseline row over 300 mismatch samples at tt (about 10 minutes, outside CI) |
| `make crossings` | the short benches at the crossing corners (outside CI) |
| `make model-check`, `make datasheet` | not built yet, and they fail saying so |

## Files

| Folder | Contents |
|---|---|
| cells/ | the five leaf cells as xschem schematics |
| layout/ | the Magic script that draws the filter's core, and its plot script |
| netlist/ | the channel above the cells, its control buffers and estimated wire loads |
| rtl/ | the wake-up sequencer |
| benches/ | ngspice decks, their Tcl measurements (`benches/post`, `benches/lib`), the stability and start-up benches and the sequencer testbench |
| benches/blocks/ | block benches used while designing each cell |
| model/ | the ion-tail fit routine |
| tools/ | the row summary of `make typ`, the noise breakdown, the crossing corners and the README's results table |
| tests/ | Tcl tests, their inputs in `tests/cases`, and the planted faults in `tests/faults` |
| signoff/ | the channel's configuration (`laidecon.toml`), the drawn filter's (`deconv.toml`), the locked limits and the pending list |
| doc/ | the design review table, the design notes and the layout plot |

## The filter fit

`tclsh model/fit_tail.tcl` returns the direct weight K0 and the two lowpass terms (K1, T1, K2, T2) of the deconvolution filter for the detector's t0 (option `-t0`, default 2 ns). It minimises the worst baseline excursion from 1 to 10 us after the peak, through an ideal CR-RC2 shaper, over a list of R C scales (`-scales`, default 0.75 to 1.3), because the filter's time constants and the shaper's move together over corners. `-k0min` and `-noise_weight` trade residual for a larger K0, which lowers the filter's noise gain. The cell uses K0 12/26, K1 5/26, K2 9/26 with T1 about 0.43 us and T2 about 4.3 us, from the default fit (worst ideal residual 0.30%).
