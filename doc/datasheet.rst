laidecon datasheet
==================

.. Every block between a pair of generated markers is written by
   tools/datasheet.tcl and tools/plots.tcl (make datasheet), and the
   included ENC table by tools/enc_cdet.tcl (make enc-cdet).

laidecon is one charge-readout channel for a duty-cycled radiation monitor,
built from SKY130 1.8 V devices. A charge-sensitive amplifier (CSA)
integrates the detector's charge, a deconvolution filter cancels the slow
ion tail of a gas proportional counter, a CR-RC2 shaper with pole-zero
cancellation forms a 200 ns semi-Gaussian pulse, and a track-and-hold keeps
the peak on a 2 pF load until you read it. A beta-multiplier reference
biases every block, and a small sequencer wakes the channel from
power-down and switches its range.

You choose one of two ranges with the ``range`` input:

- gas (``range`` low): the filter is on and Cf is 0.2 pF, for 0 to 100 fC
  from a gas counter;
- solid-state (``range`` high): the filter is bypassed and Cf is 0.4 pF,
  for 0 to 200 fC of fast charge.

Block diagram
-------------

::

            Cdet                                                       2 pF
   in ──┬──── csa ─────── deconv ─────────── shaper ────── trackhold ──── out
        │     Cf 0.2/0.4   K0 + K1/(1+sT1)     CR-RC2,       switch, hold
        │     ^ reset      + K2/(1+sT2)        tp 200 ns     capacitor,
        │                  ^ clamp ^ bypass                  follower
        │                                                    ^ hold
   clk, en, range ── sequencer ── bias_en, reset, clamp, range_q ──► ready
                     bias: beta multiplier, start-up, bias currents and references

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in
     - analog in
     - detector input, positive charge; its DC is set by the CSA (0.82 V at
       tt, 0.63 V at ss_cold, 1.03 V at ff_hot)
   * - out
     - analog out
     - tracked or held output, for a 2 pF load
   * - hold
     - in
     - high holds the output, low tracks
   * - clk
     - in
     - 10 MHz, needed only while the channel wakes or changes range. Stop
       ``clk`` while ``en`` is low. The power-down current (powerdown) is
       with ``clk`` stopped, and with ``clk`` running at 10 MHz it exceeds
       the 1 uA limit.
   * - en
     - in
     - high active, low power-down
   * - range
     - in
     - low gas range, high solid-state range
   * - tp_trim0 to tp_trim3
     - in
     - static peaking-time code, tp_trim0 the least significant bit
   * - ready
     - out
     - high once the channel has settled in the range that ``range`` asks for
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.7 to 1.9 V
   * - Temperature
     - -20 to 85 C
   * - Detector capacitance
     - 10 pF, as characterised (see the ENC against Cdet below)
   * - Load on out
     - 2 pF
   * - Input charge
     - 0 to 100 fC (gas), 0 to 200 fC (solid-state)

The tables give each figure at four corners. tt is typical devices at
1.8 V and 27 C. ss_cold is slow devices with resistors and capacitors high,
at 1.7 V and -20 C. ff_hot is fast devices with resistors and capacitors
low, at 1.9 V and 85 C. ss_cold_rclow is slow devices with resistors and
capacitors low, at 1.7 V and -20 C, where the CSA's feedback capacitor is
smallest and its swing largest.

Operation
---------

Keep ``en`` low while vdd rises, so the sequencer starts from power-down.
The wake-up figures hold from a settled power-down. If you raise ``en``
within microseconds of vdd reaching its level, the baseline can still be
more than 1% of full scale off when ``ready`` rises.
When you raise ``en`` with ``clk`` running, the sequencer enables the bias,
holds the CSA in reset and the filter clamped for 90 clock cycles, releases
the reset for 20 cycles, opens the clamp and waits 40 more, then raises
``ready``. At 10 MHz that is about 15 us. Lowering ``en`` powers the channel
down at once, with or without a clock. Stop ``clk`` while ``en`` is low. The
power-down current (powerdown) is with ``clk`` stopped, and with ``clk``
running at 10 MHz it exceeds the 1 uA limit.

Give the channel its events only while ``ready`` is high. Drive ``hold``
high at the channel's peaking time after the event starts, 260 ns for a gas
event and 200 ns for a fast charge in the solid-state range, read ``out``,
and drop ``hold`` to track again. These times are the typical peaking times.
The section on peaking time gives their spread over corners, which a fixed
hold time does not follow.

To change range, change ``range`` while ``clk`` runs. ``ready`` falls at
once, without waiting for a clock edge, and the sequencer resets the CSA
and clamps the filter for 10 cycles before it releases them as in a
wake-up, so ``ready`` returns 70 cycles later (7.26 us after the change in
the range bench, at every corner). In the gas range the free plate of the
solid-state feedback capacitor is held on a filtered copy of the CSA's
feedback reference, near the output's DC, so the range switch moves almost
no charge onto the input and the channel is settled when ``ready`` rises.

Set the peaking-time code ``tp_trim`` once for each part, before you wake
the channel. Code 6 is nominal. Each step adds 0.08 of the nominal value to
the shaper's time constants, from 0.52 at code 0 to 1.72 at code 15, and the
pole-zero network is not trimmed, so its cancellation holds at every code.
The CSA and the filter add about 27 ns to the gas event's peak that no code
moves. The trim bench searches, at each corner, the code that centres the
gas event's peak at both ends of the temperature range on 260 ns, and its
figures (trim_code, the peaks, the gain, the baseline and the pole-zero
tails at that code) are in the table below. Every other figure in this
datasheet is at the nominal code.

.. list-table:: Peaking-time code
   :header-rows: 1

   * - Code
     - Shaper time constants, of nominal
   * - 0
     - 0.52
   * - 3
     - 0.76
   * - 6 (nominal)
     - 1.00
   * - 10
     - 1.32
   * - 15
     - 1.72

Electrical characteristics
--------------------------

The figures come from simulation in ngspice with the kit's models, at
transistor level unless marked otherwise. Each figure is marked by what its
run simulated:

- extracted: the deconvolution filter is drawn in Magic and extracted with
  its wiring capacitance (no resistance), and the other blocks are
  schematics with estimated wire loads;
- schematic: every block is a schematic with estimated wire loads;
- model: the figure comes from the channel's real-number model;
- logic: the sequencer's RTL alone, in Icarus Verilog.

The wake, wake_si and range benches run the sequencer's routed gate-level
Verilog in Icarus through d_cosim, with the kit's cell models, and the
channel on transistors. The power bench adds the routed gates' own supply
current, from a run of the gates alone as the kit's standard-cell
transistors with the same inputs. The other channel benches drive the
sequencer's outputs from the bench.

.. generated run begin

The tables of this section and the next come from ``signoff run signoff/laidecon.toml`` on the sources of commit 31bb67e, whose last simulation ended 2026-12-24 22:00 UTC (verdict OPEN).

.. generated run end

Status is the verdict of that run against the locked limits. A row marked
stretch gates nothing, and a row with no limit is reported only. A row
judged at fewer corners says why in the table of conditions.

.. generated characteristics begin

.. list-table:: Electrical characteristics
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Unit
     - Netlist
     - Status
   * - function_typical
     - 5.019
     - not judged
     - not judged
     - at least 4.5, at most 5.5
     - mV/fC
     - extracted deconv
     - met
   * - function
     - 5.019
     - 4.499
     - 4.82
     - at least 3.75, at most 6.25
     - mV/fC
     - extracted deconv
     - met
   * - enc
     - 1643
     - 1406
     - 1958
     - at most 1200
     - e- rms
     - extracted deconv
     - missed (pending)
   * - enc_stretch
     - 1643
     - 1406
     - 1958
     - at most 800
     - e- rms
     - extracted deconv
     - missed (stretch)
   * - baseline
     - 0.217
     - 0.6387
     - 0.3332
     - at most 2
     - % of peak
     - extracted deconv
     - met
   * - baseline_mismatch
     - 0.1661 to 0.4458 (30 samples)
     - not judged
     - not judged
     - at most 2
     - % of peak
     - extracted deconv
     - met
   * - baseline_stretch
     - 0.217
     - not judged
     - not judged
     - at most 1
     - % of peak
     - extracted deconv
     - met (stretch)
   * - baseline_bypass
     - 7.02
     - 8.261
     - 5.955
     - no limit
     - % of peak
     - extracted deconv
     - measured (stretch)
   * - inl_gas
     - 0.154
     - 0.2347
     - 0.2637
     - at most 1
     - % of full scale
     - extracted deconv
     - met
   * - inl_si
     - 0.2566
     - 0.6284
     - 0.4027
     - at most 1
     - % of full scale
     - extracted deconv
     - met
   * - gain_ratio
     - 1.502
     - 1.606
     - 1.352
     - no limit
     - none
     - extracted deconv
     - measured (stretch)
   * - wake
     - 15.26
     - 15.26
     - 15.26
     - at most 25
     - us
     - extracted deconv
     - met
   * - wake_baseline
     - 0.3665
     - 0.6073
     - 0.2884
     - at most 1
     - % of full scale
     - extracted deconv
     - met
   * - active_power
     - 0.7885
     - not judged
     - not judged
     - at most 0.8
     - mW
     - extracted deconv
     - met
   * - powerdown
     - 0.04646
     - not judged
     - not judged
     - at most 1
     - uA
     - extracted deconv
     - met
   * - powerdown_hot
     - 0.1225 (temp=85)
     - not judged
     - not judged
     - no limit
     - uA
     - extracted deconv
     - measured (stretch)
   * - stability
     - 57.65
     - 60.93
     - 61.25
     - at least 45
     - deg
     - extracted deconv
     - met
   * - startup
     - 1
     - 1
     - 1
     - at least 0.95, at most 1.05
     - none
     - schematic
     - met
   * - model
     - 0.2262
     - 0.2721
     - 0.1747
     - at most 0.5
     - % of peak
     - model
     - met
   * - logic_bench
     - 0
     - not judged
     - not judged
     - at most 0
     - none
     - logic
     - met
   * - logic_slack
     - 0.1669
     - not judged
     - not judged
     - at least 0
     - ns
     - logic
     - met
   * - logic_violations
     - 0
     - not judged
     - not judged
     - at most 0
     - none
     - logic
     - met
   * - wake_si
     - 15.26
     - 15.26
     - 15.26
     - at most 25
     - us
     - extracted deconv
     - met
   * - wake_si_tracking
     - 0.04114
     - 0.4165
     - 0.03593
     - at most 1
     - % of full scale
     - extracted deconv
     - met
   * - wake_event
     - -0.04083
     - 0.04887
     - -0.02072
     - at least -2, at most 2
     - %
     - extracted deconv
     - met
   * - range_to_gas
     - 0.03558
     - -0.2045
     - 0.1882
     - at least -2, at most 2
     - %
     - extracted deconv
     - met
   * - range_to_si
     - 0.04529
     - 0.1509
     - 0.06224
     - at most 1
     - % of full scale
     - extracted deconv
     - met
   * - pz_tail_10
     - 0.07652
     - 0.01242
     - 0.1174
     - at least -0.5, at most 0.5
     - % of peak
     - extracted deconv
     - met
   * - pz_tail_50
     - 0.06576
     - -0.02533
     - 0.1003
     - at least -0.5, at most 0.5
     - % of peak
     - extracted deconv
     - met
   * - pz_tail_100
     - 0.06436
     - -0.04008
     - 0.09588
     - at least -0.5, at most 0.5
     - % of peak
     - extracted deconv
     - met
   * - model_parameters
     - 0
     - not judged
     - not judged
     - at most 1
     - %
     - model
     - met
   * - logic_gates
     - 0
     - not judged
     - not judged
     - at most 0
     - failures
     - logic
     - met
   * - drift
     - 0.01366
     - 0.0193
     - 0.01486
     - at least -0.1, at most 0.1
     - % of full scale
     - extracted deconv
     - met
   * - function_mismatch
     - not judged
     - 4.329 to 4.608 (30 samples)
     - 4.746 to 4.927 (30 samples)
     - at least 3.75, at most 6.25
     - mV/fC
     - extracted deconv
     - met
   * - csa_dc_margin
     - not judged
     - 89.5 to 115 (30 samples)
     - 105.1 to 136.3 (30 samples)
     - at least 50
     - mV
     - extracted deconv
     - met
   * - csa_swing_margin
     - 105.4
     - 99.28
     - 115.9
     - at least 50
     - mV
     - extracted deconv
     - met
   * - range_event
     - -0.01589
     - -0.06168
     - 0.08936
     - at least -2, at most 2
     - %
     - extracted deconv
     - met
   * - range_tracking
     - 0.01593
     - 0.106
     - 0.05877
     - at most 1
     - % of full scale
     - extracted deconv
     - met
   * - enc_fast
     - 654.4
     - 585.9
     - 743.4
     - no limit
     - e- rms
     - extracted deconv
     - measured (stretch)
   * - trim_peak
     - 260
     - 252
     - 265
     - at least 240, at most 280
     - ns
     - extracted deconv
     - met
   * - trim_peak_other
     - 270
     - 265
     - 246
     - at least 240, at most 280
     - ns
     - extracted deconv
     - met
   * - trim_gain
     - 5.138
     - 4.349
     - 6.02
     - at least 3.75, at most 6.25
     - mV/fC
     - extracted deconv
     - met
   * - trim_baseline
     - 0.2441
     - 0.5554
     - 0.4426
     - at most 2
     - % of peak
     - extracted deconv
     - met
   * - trim_pz
     - 0.08044
     - -0.03141
     - 0.161
     - at least -0.5, at most 0.5
     - % of peak
     - extracted deconv
     - met
   * - inl_si_low_supply
     - not judged
     - not judged
     - 0.4879 (vdd=1.7)
     - at most 1
     - % of full scale
     - extracted deconv
     - met
   * - inl_gas_low_supply
     - not judged
     - not judged
     - 0.3405 (vdd=1.7)
     - at most 1
     - % of full scale
     - extracted deconv
     - met

.. list-table:: Conditions of each row
   :header-rows: 1

   * - Row
     - Figure
     - Conditions
   * - function_typical
     - ``event.gain_mv_fc``
     - held output step per charge, 50 fC gas event, hold at the nominal peaking time (the typical gain target; the row function holds every corner)
   * - function
     - ``event.gain_mv_fc``
     - held output step per charge, 50 fC gas event, at every corner
   * - enc
     - ``noise.enc_e``
     - estimate from .noise in track mode, gas range, 10 pF, referred to the 50 fC event's charge
   * - enc_stretch
     - ``noise.enc_e``
     - estimate from .noise in track mode, gas range, 10 pF
   * - baseline
     - ``baseline.residual_pct``
     - largest baseline excursion from 1 to 10 us after the peak, 50 fC gas event, gas range
   * - baseline_mismatch
     - ``baseline.residual_pct``
     - the same measure, every one of 30 mismatch samples (mismatch is sampled at the typical corner)
   * - baseline_stretch
     - ``baseline.residual_pct``
     - the stretch goal is stated at typical
   * - baseline_bypass
     - ``bypass.residual_pct``
     - reported: the same measure with the deconvolution filter bypassed
   * - inl_gas
     - ``inl_gas.inl_pct``
     - integral nonlinearity, 0 to 100 fC, gas range; largest deviation from the least-squares line through 21 charges evenly spread over the range, in percent of the line's span
   * - inl_si
     - ``inl_si.inl_pct``
     - integral nonlinearity, 0 to 200 fC, solid-state range; largest deviation from the least-squares line through 21 charges evenly spread over the range, in percent of the line's span
   * - gain_ratio
     - ``event.gain_ratio``
     - reported before trim: gas-range gain over solid-state-range gain
   * - wake
     - ``wake.ready_us``
     - enable to ready
   * - wake_baseline
     - ``wake.baseline_pct``
     - output baseline from ready onwards, against its settled value
   * - active_power
     - ``power.active_mw``
     - the specification states power at typical
   * - powerdown
     - ``power.pd_ua``
     - power-down current with clk stopped (the specification states power-down current at typical)
   * - powerdown_hot
     - ``power.pd_ua``
     - power-down current with clk stopped (reported at 85 C)
   * - stability
     - ``stability.pm_min_deg``
     - smallest phase margin over every feedback loop, in both ranges
   * - startup
     - ``startup.iref_ratio``
     - reference current after each start-up case, over its settled value
   * - model
     - ``model.residual_error_pct``
     - model against transistors, baseline residual 1 us after the peak
   * - logic_bench
     - ``sequencer.failures``
     - logic bench in Icarus, with no analog corner
   * - logic_slack
     - ``flow.slack_ns``
     - the flow times its own slow and fast corners with a 5% derate
   * - logic_violations
     - ``flow.violations``
     - routing, DRC and antenna violations of the flow, with no analog corner
   * - wake_si
     - ``wake_si.ready_us``
     - enable to ready when waking in the solid-state range
   * - wake_si_tracking
     - ``wake_si.tracking_pct``
     - woken output against an active channel, both given a 200 fC charge 40 ns after ready
   * - wake_event
     - ``wake.event_error_pct``
     - 100 fC gas event about 62 us after ready, held step against an active channel's, both held 260 ns after the event
   * - range_to_gas
     - ``range.gas_error_pct``
     - range change from solid-state to gas: 100 fC gas event 0.3 us after ready, held step against a channel that stayed in the gas range, both held 260 ns after the event
   * - range_to_si
     - ``range.si_tracking_pct``
     - range change from gas to solid-state: output against a channel that stayed in the solid-state range, from ready to 20 us after a 200 fC charge 0.3 us after ready
   * - pz_tail_10
     - ``pz.tail_pct_10``
     - shaper tail 2 to 8 us after the peak of a 10 fC fast charge, gas-range CSA, filter bypassed
   * - pz_tail_50
     - ``pz.tail_pct_50``
     - the same at 50 fC
   * - pz_tail_100
     - ``pz.tail_pct_100``
     - the same at 100 fC, the full 500 mV swing of the CSA
   * - model_parameters
     - ``model.committed_change_pct``
     - largest change of a tt model parameter from model/parameters_tt.txt, which the sequencer's testbench reads (the committed copy holds the tt parameters only)
   * - logic_gates
     - ``flow.gate_failures``
     - the sequencer's testbench on the flow's routed gate netlist, kit cell models at a unit delay, 10 ns to settle after each edge (the routed gate netlist runs in Icarus, with no analog corner)
   * - drift
     - ``event.drift_pct``
     - change of out over the 2 us before each event, in percent of 500 mV, the larger of the two ranges
   * - function_mismatch
     - ``event.gain_mv_fc``
     - held output step per charge, 50 fC gas event 4 us after the clamp opens, from the settled operating point, every one of 30 mismatch samples (the CSA output DC is set by its feedback units' mismatch, and its headroom is smallest at these two corners)
   * - csa_dc_margin
     - ``csa_margin.dc_margin_mv``
     - smallest Vds over Vdsat of the CSA's input, sink, cascode and load at the settled DC, both ranges (the CSA output DC is set by its feedback units' mismatch, and its headroom is smallest at these two corners)
   * - csa_swing_margin
     - ``csa_margin.swing_margin_mv``
     - the same at the bottom of 100 fC (gas) and of 200 fC on a 10% tail (solid-state), on the corner's own Cf
   * - range_event
     - ``csa_range.gas_error_pct``
     - solid-state to gas with the sequencer's RANGE, CSA and SETTLE times: 100 fC gas event 0.3 us after ready, held step against a channel that stayed in the gas range
   * - range_tracking
     - ``csa_range.si_tracking_pct``
     - gas to solid-state: output against a channel that stayed in the solid-state range, 200 fC fast charge 0.3 us after ready
   * - enc_fast
     - ``noise.enc_fast_e``
     - reported: the same estimate referred to a fast 20 fC charge, the usual delta-charge ENC
   * - trim_peak
     - ``trim.peak_ns``
     - gas event's shaper peak at the corner, with the peaking-time code that the trim search chose there
   * - trim_peak_other
     - ``trim.peak_other_ns``
     - the same code at the other end of the temperature range (both ends from tt), the one farther from 260 ns
   * - trim_gain
     - ``trim.gain_mv_fc``
     - held output step per charge at the chosen code, 50 fC gas event, hold 260 ns after its start
   * - trim_baseline
     - ``trim.baseline_pct``
     - largest baseline excursion from 1 to 10 us after the peak at the chosen code, 50 fC gas event
   * - trim_pz
     - ``trim.pz_pct``
     - shaper tail 2 to 8 us after the peak at the chosen code, filter bypassed, the larger of the 10 fC and 100 fC fast charges
   * - inl_si_low_supply
     - ``inl_si.inl_pct``
     - integral nonlinearity, 0 to 200 fC, solid-state range, ff at 1.7 V and 85 C with low passives; largest deviation from the least-squares line through 21 charges evenly spread over the range, in percent of the line's span (fast devices at 85 C on the lowest supply leave the shaper's output stage the least headroom over the solid-state full scale)
   * - inl_gas_low_supply
     - ``inl_gas.inl_pct``
     - integral nonlinearity, 0 to 100 fC, gas range, ff at 1.7 V and 85 C with low passives; largest deviation from the least-squares line through 21 charges evenly spread over the range, in percent of the line's span (the same crossing in the gas range)

.. generated characteristics end

The benches print further figures that no row judges.

.. generated figures begin

.. list-table:: Further bench figures
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Netlist
   * - Gas event peaking time, nominal code
     - 249
     - 297
     - 210
     - ns
     - extracted deconv
   * - Solid-state gain, 100 fC, hold at 200 ns
     - 3.341
     - 2.802
     - 3.565
     - mV/fC
     - extracted deconv
   * - Gas-range full scale, 0 to 100 fC
     - 505.1
     - 453.5
     - 486.3
     - mV
     - extracted deconv
   * - Solid-state full scale, 0 to 200 fC
     - 675.8
     - 571.6
     - 724.5
     - mV
     - extracted deconv
   * - Baseline 1 us after the peak, filter on
     - -0.1614
     - -0.6387
     - 0.2786
     - % of peak
     - extracted deconv
   * - Woken output's movement over the last 10 us of the 60 us after ready
     - -0.001743
     - 0.0006156
     - -0.002388
     - % of full scale
     - extracted deconv
   * - Baseline 1 us after the peak, filter bypassed
     - 7.02
     - 8.261
     - 5.955
     - % of peak
     - extracted deconv
   * - Output noise, track mode
     - 1326
     - 1051
     - 1680
     - uV rms
     - extracted deconv
   * - Reference current
     - 11.33
     - 9.351
     - 14.44
     - uA
     - schematic

.. generated figures end

Peaking time and range gain
---------------------------

.. generated peaking begin

At the nominal code a gas event's shaper output peaks 249 ns after the event at tt, from 210 ns at ff_hot to 297 ns at ss_cold (trim bench, tracking channel).

.. generated peaking end

.. generated gain_ratio begin

Before any trim, the gas range's gain is 1.502 times the solid-state range's at tt, from 1.352 at ff_hot to 1.606 at ss_cold (event bench, each range held at its own peaking time).

.. generated gain_ratio end

The ratio is not trimmed in the channel, so you must calibrate each range's
gain on its own.

Noise
-----

ENC is given in two ways. enc_e refers the output noise to the 50 fC gas
event, which delivers only about 40% of its charge within the 260 ns
peaking time, so it is the figure that matters for a gas counter and the
one that the specification limits. enc_fast_e refers the same noise to a
fast 20 fC charge, which is the usual delta-charge ENC and the one to compare
with other front ends.

The table of electrical characteristics gives both at every corner, as the
rows enc and enc_fast. Both are estimates from a small-signal ``.noise``
analysis in track mode, gas range, with a 10 pF detector. ngspice has no
periodic noise analysis, and its devices are silent in transient, so the
noise that the track-and-hold samples and keeps in hold mode is not
simulated.

.. generated noise_breakdown begin

.. list-table:: Noise at out by block, tt
   :header-rows: 1

   * - Block
     - uV rms at out
     - enc_e share (e-)
     - enc_fast_e share (e-)
   * - csa
     - 1003
     - 1240
     - 490
   * - shaper
     - 744
     - 919
     - 364
   * - bias
     - 344
     - 425
     - 168
   * - deconv
     - 317
     - 392
     - 155
   * - trackhold
     - 88
     - 109
     - 43

The blocks add in quadrature to 1337 uV rms, which is 1652 e- of enc_e and 653 e- of enc_fast_e. These figures come from ``make noise-breakdown CORNER=tt`` on the sources of commit 31bb67e, run 2026-12-24 22:13 UTC on the schematic netlist.

.. generated noise_breakdown end

The ENC grows with the detector's capacitance, because the CSA's input
device noise is referred to the input through Cdet, and the event's peak
falls because the CSA slows as Cdet loads its input. The points below rerun
the noise bench's deck with the detector capacitance changed and the fast
channel left out.

.. include:: enc_cdet.rst

Pile-up
-------

A second charge that comes while the channel still carries the tail of the
first is held off its own value. In the solid-state range the CSA output
starts lower on the first charge's tail, and in the gas range the first
event's ion tail, which the filter cancels only to within the baseline row,
adds to the second. The table gives the held error of a second full-scale
charge against the same charge alone, by its spacing after the first, and
the smallest spacing that keeps the error within 1%. Keep your events at
least that far apart, or accept the error.

.. include:: pileup.rst

Typical curves
--------------

.. generated plots begin

The plots come from ``signoff run signoff/laidecon.toml`` on the sources of commit 31bb67e, whose last simulation ended 2026-12-24 22:00 UTC (verdict OPEN).

.. figure:: event_gas.png
   :width: 90%

   Output of a 50 fC gas event at tt, against its baseline, with the filter on (baseline bench, gas range) and bypassed (bypass bench, solid-state range). Without the filter only the fast part of the charge reaches the peak through Cf 0.4 pF, and the ion tail stays on the baseline. Netlist: extracted deconv.

.. figure:: baseline_residual.png
   :width: 90%

   Output against its baseline after the peak of a 50 fC gas event, in percent of the peak, with the filter on at every corner and bypassed at tt (baseline and bypass benches). The baseline row is judged from 1 to 10 us, at most 2%. Netlist: extracted deconv.

.. figure:: pulses.png
   :width: 90%

   Shaper output for a 50 fC gas event (gas range) and a 100 fC fast charge (solid-state range) at every corner (event bench). The output is tracked, so the hold times of 260 and 200 ns can be read off against each corner's peak. Netlist: extracted deconv.

.. figure:: inl.png
   :width: 90%

   Held step of each of 21 charges evenly spread over each range against the least-squares line through them, in percent of the line's span, at every corner (inl_gas and inl_si benches). The INL rows take the largest deviation. Each step is read against the channel's tracked output before its event. The second point at full scale is a second charge 60 us (gas) or 20 us (solid-state) after the first. Netlist: extracted deconv.

.. figure:: noise_density.png
   :width: 90%

   Output noise density at out in track mode, gas range, 10 pF detector, at every corner (noise bench, .noise). Netlist: extracted deconv.

.. figure:: wake.png
   :width: 90%

   Wake-up from power-down at tt: en rises at 1 us, ready follows, the woken output settles over the 60 us after ready, and a 100 fC gas event comes at 78 us on the woken channel (out) and on an active reference channel (out_ref) (wake bench). Netlist: extracted deconv.

.. generated plots end

.. figure:: deconv_layout.png
   :width: 90%

   The deconvolution filter's core as drawn by the Magic script of the
   layout folder (``make layout``) and plotted by ``make layout-plot``.

Long records on the model
-------------------------

Records too long for transistor-level simulation run on the channel's
real-number model, with the parameters that its model bench fits at tt. The
model is linear, so its INL only checks the gain and hold timing of each
range, and the pile-up figures leave out every swing limit.

.. list-table:: Model records at tt (make model-inl and make model-train, parameters of commit 3608694)
   :header-rows: 1

   * - Record
     - Result
   * - INL, gas, 41 gas events from 0 to 100 fC
     - 1.2e-8% of full scale, 4.51 mV/fC
   * - INL, solid-state, 41 fast charges from 0 to 200 fC
     - 9.5e-9% of full scale, 2.84 mV/fC
   * - 50 fC gas events at 10 kHz
     - baseline shift -0.019 mV, peak error -0.006%
   * - 50 fC gas events at 100 kHz
     - baseline shift 1.51 mV (0.66% of the peak), peak error 0.59%

The model's peak is 4 to 6% below the transistors', so its gains read low by
as much. Its agreement with the transistors is judged on the baseline
residual 1 us after the peak (row model).

What is not verified
--------------------

- Noise in hold mode, and the kT/C noise that the hold capacitor samples,
  as above.
- ENC on the extracted netlist by block. The breakdown comes from the
  schematic netlist.
- Mismatch of any row but the baseline (30 samples at tt), the gain and the
  CSA's operating margin (30 samples at ff_hot and ss_cold).
- Pile-up of more than two charges on transistors. The pile-up table
  covers one second full-scale charge at tt and ss_cold_rclow only, and
  event trains at 10 kHz and 100 kHz run on the model only (below).
- The sequencer's gate timing inside the channel benches. Icarus runs the
  routed gates with the kit's functional cell models, and the flow's static
  timing covers their slow and fast corners.
- Any code but the nominal one, except in the trim bench, which runs the
  code it finds at each corner.
- The fast charge's peaking time. Every solid-state channel of the benches
  holds at 200 ns, and the hold kicks shaper_out by about 7 mV, so its
  shaper peak is not read. The gas event's peaking time comes from the trim
  bench's tracking channel at the nominal code.
- The solid-state range's gain over corners. No row limits it, and the
  further bench figures give it.

The rows below stand open in the project's pending list, with their figures
in the run above.

.. generated open begin

.. list-table:: Rows open in the pending list
   :header-rows: 1

   * - Row
     - Figure
     - In this run
   * - enc
     - ``noise.enc_e``
     - 1958 e- rms at ff_hot

.. generated open end

The pending list holds these entries in all:

.. generated pending begin

.. list-table:: Pending list
   :header-rows: 1

   * - Key
     - Reason
   * - ``laidecon:spec:enc``
     - 1406 to 1958 e- (ss_cold to ff_hot, 1643 at tt, 1549 at ss_cold_rclow; CI runs of 0e3de8f and fc36957) against 1200, estimates from .noise, out of reach after five recorded attempts (doc/attempts); the CSA input device and folding sink at 241 uA set the floor within 0.8 mW, the shaper's degenerated second stage, which keeps inl_si met at ff 1.7 V 85 C, adds 7 to 10%, and the low-Vt trim gates that keep inl_gas met at ss_cold_rclow add 1.6 to 2.8%
   * - ``ci_cpu``
     - CI on a clean clone took 308 min of CPU against 90 (CI run of 31bb67e, 8 cores; 334 min in the CI run of fc36957 and 252 min in that of 0e3de8f, on the same machine; the wake bench, whose deck now runs to 80 us against 39 us, took 238 to 244 s a corner against 165 to 180 s); on this machine the event bench at tt takes 31 to 34 s of CPU at 8869ee1 and at 5e5f14d alike, against 13.8 s a run in the CI run of 7d5d6ed, so most of the rise from the 119 min of the CI run of c6f971c is the machine; the 120 mismatch runs of event and csa_margin and the inl, trim, range and power benches take most of it
   * - ``ci_wall``
     - CI on a clean clone took 2650 s of wall time against 20 minutes on 8 cores (CI run of 31bb67e; 2823 s for fc36957, 2188 s for 0e3de8f), on the slower machine of the ci_cpu row; the CI run of c6f971c took 1127 s there
   * - ``typ_time``
     - make typ on a fresh clone took 439 s of wall time and 37 min of CPU on 7 jobs (commit 7d5d6ed) against 5 minutes: the flow and the netlists take about 100 s, and the power bench's run of the sequencer's gates as transistors holds the benches at 317 s
   * - ``csa:spec:function``
     - not built yet: signoff/csa.toml, the drawn and extracted CSA's own row, waits for its layout; the CSA runs as its schematic in every laidecon row
   * - ``shaper:spec:baseline``
     - not built yet: signoff/shaper.toml waits for the shaper's layout; the shaper runs as its schematic in every laidecon row
   * - ``trackhold:spec:inl_si``
     - not built yet: signoff/trackhold.toml waits for the track-and-hold's layout; it runs as its schematic in every laidecon row
   * - ``bias:spec:startup``
     - not built yet: signoff/bias.toml waits for the reference's layout; it runs as its schematic in every laidecon row
   * - ``csa``
     - cell not drawn yet: only the deconvolution filter has a Magic layout
   * - ``shaper``
     - cell not drawn yet: only the deconvolution filter has a Magic layout
   * - ``trackhold``
     - cell not drawn yet: only the deconvolution filter has a Magic layout
   * - ``bias``
     - cell not drawn yet: only the deconvolution filter has a Magic layout
   * - ``laidecon16``
     - not built yet: the sixteen-channel array (signoff/laidecon16.toml, its netlist, mux, output buffer and readout logic) is later work; its locked limits hold corners and no rows

.. generated pending end
