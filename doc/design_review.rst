Design review
=============

The plan of the channel was reviewed before design, by working concrete
cases through it, and again in a second pass on the sequencer and the
benches. The table keeps each failing case that held, its severity, the fix
now in the design and the bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A clamp that ties the summing node to vref_dec rails the summing OTA,
       and C0 keeps that charge at release: the filter output sits 0.25 V off
       its baseline and drifts 3.5 to 11.5 mV after ready.
     - serious
     - The clamp closes the summing OTA in unity gain and ties the lowpass
       outputs to it, so every feedback charge is zero at release.
     - wake: baseline_pct against the woken output's own settled value, and
       event_error_pct for a 100 fC gas event after the window.
   * - en reaches OFF only through the synchroniser, so with the clock
       stopped bias_en stays high and the channel draws about 357 uA.
     - serious
     - en low clears every flop at once, the release is synchronised, and
       bias_en is gated with en.
     - power: clock stopped before en falls. Sequencer testbench: en low with
       the clock stopped, in every state.
   * - A fit made at typical leaves 1.1% at ss_cold from the fit alone, 1.7
       to 2.0% in all, because the time-setting R C moves 0.75 to 1.3 times.
     - serious
     - The fit minimises the worst residual over a list of R C scales, and
       every time-setting resistor is res_high_po.
     - Tcl test scale-list. baseline at ss_cold and ff_hot.
   * - The filter's noise gains against the gas event (2.75 white, 2.53 1/f,
       2.17 parallel, 1.09 later stages) put ENC at 1035 e- at tt and up to
       1290 e- at ff_hot.
     - serious
     - 250 uA input device, 1/f held by gate area, later stages under
       150 e-, and a fit that may trade residual for a larger K0.
     - noise at every corner, with enc_fast_e beside enc_e.
   * - A standard-Vt PMOS input needs 1.0 to 1.12 V of gate drive, which
       leaves an output whose DC equals the input's no room to fall 500 mV
       at 1.7 V.
     - serious
     - A standard-Vt pfet_01v8 input of W 1000 L 0.5 near weak inversion,
       whose gate drive is lower at its current density, and the feedback's
       reference sets the output DC above the input DC.
     - inl_si at ss_cold, and the CSA's operating point at ss_cold with
       200 fC in its block bench.
   * - A triode MOS copy of Rf in the pole-zero network moves the other way
       with swing, a tau ratio of 2.35 that leaves about 1.9% of peak.
     - serious
     - Rf and Rpz are both a res_high_po resistor followed by a current
       divider, so each stays linear for either sign of swing.
     - pz: the CSA's decay time and the shaper's tail at 10, 50 and 100 fC
       (rows pz_tail_10, pz_tail_50, pz_tail_100). inl_gas and baseline.
   * - With one shaper gain the ranges reach full scale at different output
       levels, and a fixed Rf misses the pole-zero when Cf doubles.
     - minor
     - Hold at each range's own peaking time, and Rf switches with Cf.
     - event: gain_ratio and si_gain_mv_fc. bypass. inl_si.
   * - Reset low in the CSA state while a range change was possible let Cf
       switch with the amplifier live.
     - minor
     - A RANGE state with reset and clamp asserted is the only state in which
       range_q changes.
     - Sequencer testbench: a range change in every state.
   * - Clocked flops draw 3.4 to 5 uA at 10 MHz.
     - minor
     - The counter's clock runs through the kit's clock gate
       (sky130_fd_sc_hd__dlclkp_1) only while counting, and the flow builds
       the clock tree from clkbuf_2. The routed sequencer adds about 5 uW
       (0.783 to 0.788 mW) at tt.
     - power: active_mw and pd_ua with the routed gate netlist as the kit's
       transistors.
   * - The CPU table left out the bypass bench, the faults, the drawn filter,
       the flow and the gate-level runs.
     - minor
     - The table carries them.
     - CI's CPU time is printed with each run.
   * - Waking in the solid-state range: OFF had cleared range_q, so BIAS
       left for RANGE after one cycle and the bias got about 1.1 us.
     - serious
     - range_q loads from range on leaving OFF, and a range change in BIAS
       restarts the whole bias count.
     - wake_si (ready_us and tracking_pct rows). Sequencer testbench: wake in
       the solid-state range and a range change in BIAS.
   * - A reset switch across Cf leaves the CSA output at the input's DC, and
       it recovers with tau_f after release.
     - serious
     - Reset shorts the divider, so the feedback resistor alone closes the
       loop and settles the output to its own active DC.
     - CSA block bench: reset_err_mv. wake_si: a full-scale charge 2 us
       after ready against an active channel.
   * - The start-up figure took the smallest ratio, so a reference that
       settles 30% high in one case passed.
     - minor
     - iref_ratio is the ratio farthest from one.
     - startup, and the Tcl test farthest-order.
   * - With en high while vdd rises the flops can power up in READY with the
       clock gated, and reset and clamp are never applied.
     - serious
     - en must be low while vdd rises, as the README's port table states.
     - Sequencer testbench: power-up with en low gives known, off outputs.
   * - After a range change with the clock stopped, ready stays high in the
       wrong range until a clock edge.
     - serious
     - ready is gated at once with range equal to range_q.
     - Sequencer testbench: ready falls without a clock edge.
   * - The stability figure left out the CSA with reset closed and the
       summing OTA with the clamp closed, where the feedback is strongest.
     - serious
     - Both are loops of the stability bench.
     - stability: pm_csa_reset_gas_deg, pm_csa_reset_si_deg and
       pm_deconv_clamp_deg.
   * - The reset clamp XM44 takes signal charge once reset falls: its drain
       floats and a 200 fC charge at ff_hot pumps it from -40 mV to 1.44 V,
       so the first full-scale charge after reset reads 1.8% low and the
       next one 0.37% low.
     - serious
     - The reset switch sits at XM44's source, as a transmission gate, so the
       clamp is cut off from the input whenever reset is low.
     - inl_gas and inl_si: a second full-scale charge 20 us after the first
       enters the line fit. CSA block bench of two charges at ff_hot.
   * - wake_event compared the largest samples, so a woken pulse 10 to 20 ns
       late passed. At ss_cold the woken gas pulse read 7.4% low at the
       260 ns hold.
     - serious
     - Both channels hold 260 ns after the event and the held steps are
       compared.
     - wake: event_step_mv and event_error_pct (row wake_event).
   * - `make typ` stopped at the first bench whose row missed, so on a fresh
       clone it never ran the later benches.
     - serious
     - `make typ` and `make corners` run every bench at every corner, print
       every row and end with a summary. The status is zero only when every
       missed row stands in signoff/pending.
     - Tcl tests of the row summary (rows.test).
   * - measure::phase_margin gave 264.9 deg for the positive-feedback loop
       -100/((1+jf/1 kHz)(1+jf/1 MHz)).
     - minor
     - A loop whose low-frequency phase lies more than 90 deg from 0 fails.
     - Tcl tests margin-positive and margin-sign.
   * - iref_ratio read exactly 1 at every corner, because the forced
       reference carried the same start-up kick as the cases.
     - minor
     - The settled reference is a copy of the bias cell without XMKICK, and
       the kick device's current after start-up is reported.
     - startup: iref_ratio and kick_na.
   * - At ss_cold the OTA-C tail sinks sat 30 to 34 mV above Vdsat (15 mV on
       the edge of a 200 fC charge), the CSA sink 29 mV, and one mismatch
       sample left the output baseline 61 mV above vss.
     - minor
     - Wider OTA-C tails (MT1A/B W 16, MT2A/B W 8) keep 64 mV or more, wider
       CSA sink units (W 2.5) keep 96 mV, and vref_sh went from 0.717 to
       0.80 V, which puts the output baseline at 215 mV at ss_cold.
     - event and inl_si at ss_cold. CSA and filter block benches at ss_cold.
   * - The noise budget counted the CSA's bias network as silent. Per device,
       the CSA's cascode bias, the load's gate and the bias core reach the
       output unfiltered, the summing OTA's mirror loads have more gm than
       its input pair, and the resistor between the two references carries
       its noise into both.
     - serious
     - The CSA filters its load and cascode gates, its input device is a
       W 1000 L 0.5 pfet near weak inversion, the summing OTA's loads are
       degenerated low-Vt devices, the shaper's loads are L 8, and the two
       references come from strings of their own. ENC is still over the limit
       and stays listed, with its analysis in the design notes.
     - noise at every corner (enc_e and the reported enc_fast_e).
       `make noise-breakdown` prints the contributions by block and device.
   * - Filtered bias gates (the CSA's sink gate, the track-and-hold's sink
       gate) and the bias outputs float in power-down, so the current read
       10 us after en falls was still decaying.
     - serious
     - Every bias output is pulled to vdd and every filtered gate to its off
       rail while bias_en is low.
     - power: pd_ua 20 us after en falls, and its drift pd_drift_na.
   * - baseline_mismatch read 1.90% at its worst of 30 samples before any
       layout, against 2%.
     - serious
     - Mismatch held to one group at a time ranked the CSA's divider units
       first (worst 2.07% alone). They went from W 0.5 L 4 to W 1 L 8.
     - baseline_mismatch at tt (30 samples), and `make mismatch` (300
       samples, outside CI).
   * - After a wake the summing OTA's class-AB node pg is left about 280 mV
       high and returns at 1.2 mV/us, so a full-scale charge 1 us after
       ready at ss_cold reads 12.2% off an active channel.
     - serious
     - A PMOS switch restores pg to ib_dec while the clamp is closed, and the
       bias interval is 90 cycles, so the CSA has recovered from reset at
       ss_cold before the clamp opens.
     - wake_si: tracking_pct (row wake_si_tracking) at every corner.
   * - The stability bench named only the shaper in its cell key, so a drawn
       filter would not have been taken.
     - minor
     - The bench lists every block that it simulates.
     - stability in laidecon.toml.
   * - A model whose parameters were fitted to the channel run that it is
       compared with would agree by construction and show nothing.
     - serious
     - The model bench takes every parameter from block benches at the
       corner under test (the CSA's step in each range, the filter's step
       fitted by fit_tail::fit_step, the shaper's step, the track-and-hold's
       DC sweep), and reads nothing from the channel run.
     - model: residual_error_pct at every corner, with the extracted filter.
   * - The sequencer's model testbench reads a committed tt parameter file,
       which goes stale when a block changes.
     - minor
     - The model bench compares its fresh tt parameters with the committed
       copy, and `make model-parameters` refreshes it.
     - model_parameters: committed_change_pct at tt.
   * - Three real poles cannot match the shaper's pulse, so the model's peak
       is 4 to 6% low and about 20 ns early.
     - minor
     - The fit keeps the plateau and the pole-zero exact, and the model row
       compares residuals in percent of each one's own peak. The model's
       guide lists what the model leaves out.
     - model, and the model's guide.
   * - The wake figures divided by a fixed 0.5 V, while the solid-state
       range reaches 632 mV at tt for 200 fC, so its tracking figure read
       26% high and the gas figure 4% low.
     - minor
     - Full scale is the active reference channel's own output for the
       full-scale charge in the same run.
     - wake and wake_si: full_scale_mv beside baseline_pct and tracking_pct.
   * - A slipped decimal point in the shaper's pole-zero resistor moves the
       model's tau_z and leaves a slow tail of about 17% of the peak at tt.
     - planted
     - None, it is a planted fault.
     - fault shaper_pz_resistor, caught by baseline.
   * - ready no longer gated by the live range input stays high after a
       range change until the next clock edge.
     - planted
     - None, it is a planted fault.
     - fault ready_range_gate, caught by the sequencer testbench
       (logic_bench).
   * - Run through d_cosim, the sequencer's RTL drew no supply current, so
       active_mw and pd_ua left the logic out.
     - serious
     - The flow's routed netlist is written as the kit's standard-cell SPICE
       (tools/gates_to_spice.tcl) and stands in the wake, wake_si and power
       benches.
     - wake, wake_si and power on the gate netlist; flow: slack_ns and
       violations.
   * - With ngspice's default trtol of 7 a time step spanned a whole clock
       edge in the gate netlist, the flops took the data of that same edge,
       and ready rose six cycles early with reset still high.
     - serious
     - The benches that hold the gates set trtol to 1, and the clock stops
       1.8 us after ready in the wake benches, because every edge then costs
       many steps. Static timing gives 0.5 ns of hold margin at tt, so this
       is the simulator's race and not the logic's.
     - wake: ready_us equals the counted 15.26 us; power: ready_at.
   * - The routed gate netlist was exercised only by the wake and power
       benches, which never change the range nor drop en with the clock
       stopped.
     - minor
     - The flow runs the sequencer's testbench on its routed netlist with the
       kit's functional cell models at a unit delay per cell. The testbench
       takes its settle time as a parameter: 1 ns for the RTL, 10 ns for the
       gates, whose path from en through the input buffer, the buffer tree
       and a flop to the output buffer is four cells long (at 1 ns the gates
       miss 14 of the testbench's "at once" checks).
     - flow: gate_failures (logic_gates).
   * - At ff_hot the CSA output sits 0.225 V under vdd, with the load XM4 at
       Vds 0.225 V against Vdsat 0.153 V. Over 30 mismatch samples csa_out
       spreads 1.503 to 1.821 V and XM4 is in triode in 5. The DC settles
       with a time constant of about 15 us after reset release, and sample
       14 gives 3.72 mV/fC with the event at 4 us but 1.79 mV/fC at 40 us.
     - serious
     - The CSA's operating point keeps every signal-path device 50 mV above
       Vdsat in every sample at ff_hot and ss_cold, and the channel is
       settled before its event.
     - function_mismatch (30 samples at ff_hot and ss_cold), and drift
       (drift_pct over the 2 us before the event) at every corner.
   * - A range change resets the CSA for 10 cycles, and going to the gas
       range C2's free plate moves from out to vss and pulls about 330 fC
       from the input. At ff_hot a 100 fC gas event 0.3 us after ready is
       held 37.7% low, and at ss_cold going to the solid-state range leaves
       2.2% of full scale.
     - serious
     - C2's free plate is parked near the output DC in the gas range, so the
       range switch moves no charge.
     - range: range_to_gas and range_to_si at every corner, with the
       sequencer's routed gates, against a channel that stayed in the range.
   * - The crossings miss the function row at ff 1.9 V 85 C with high
       passives (3.55 mV/fC, because the R C products are 35% long and the
       fixed 260 ns hold reads the rising edge), and inl_si at two
       crossings.
     - serious
     - A static peaking-time code tp_trim in the shaper and a trim search
       that puts the gas event's peak at 260 ns at each corner.
     - trim: trim_peak, trim_gain, trim_baseline and trim_pz at every
       corner; `make crossings` with the searched code.
   * - wake, wake_si and power take 23 to 27 minutes each at one corner,
       because the routed gates run as transistors at 10 MHz and set the
       channel's time step, so CI takes 29 to 34 minutes.
     - minor
     - The wake, wake_si and range benches run the routed gate-level Verilog
       through d_cosim, and the power bench adds the gates' own
       transistor-level current from a short run of their own.
     - CI's wall and CPU time and each bench's time, recorded with the run
       in the design notes.
   * - The README gave the input DC as about 1.2 V (it is 0.82 V at tt,
       0.63 V at ss_cold and 1.03 V at ff_hot), this table called the input
       device low-Vt (it is pfet_01v8), and wake_si_tracking was said to
       come 1 us after ready (the bench gives 40 ns).
     - minor
     - The three texts are corrected.
     - Read against the operating point and the wake_si deck.
   * - A trim of 0.7 to 1.35 in 2 or 3 bits misses the kit's spread, since
       the R C product runs 0.71 to 1.37 and the gas peak 181 to 355 ns,
       and the CSA and filter add about 27 ns that no shaper trim moves. A
       code chosen per corner would also hide the drift over temperature.
     - serious
     - A 4-bit code over about 0.65 to 1.6, and one code for each process
       and passive corner must hold 240 to 280 ns at both ends of
       temperature.
     - trim: the searched code's peak at the corner and at the other end of
       the temperature range (trim_peak).
   * - CD sets both the differentiator and the pole-zero, so trimming every
       shaper capacitor moves the zero: at a scale of 1.29 a fast charge's
       tail is -0.9% of peak, and every other bench runs the nominal code.
     - serious
     - The trim leaves the pole-zero intact at every code.
     - trim: trim_pz and trim_baseline at the searched code, every corner.
   * - CSA headroom was checked at ss_cold, whose high passives make Cf 14%
       high. At ss 1.7 V -20 C with low passives 200 fC swings 580 mV (615
       mV on the tail of a charge 20 us earlier), and the cascode XM3 keeps
       about 30 mV over Vdsat (inl_si 2.12% there).
     - serious
     - The CSA keeps every signal-path device 50 mV above Vdsat over that
       swing, and that crossing is a fourth corner, ss_cold_rclow.
     - Every row at ss_cold_rclow.
   * - inl_si read 1.19% at ss_cold and 1.37% at ss_cold_rclow, and inl_gas
       1.32% at ss_cold_rclow. The hold capacitor lagged shaper_out by up to
       17 mV at the hold, because as shaper_out crossed 0.95 to 1.15 V at
       1.7 V and -20 C the NMOS switch ran out of overdrive and the PMOS
       (W 2) was too weak to take over. The shaper's peak per fC also grew
       3.3% from 20 to 200 fC at ss_cold.
     - serious
     - A complementary switch with the PMOS at W 8 on a local phase, and
       half-size dummies that close after both switches open. The shaper's
       second stage has a degenerated input pair.
     - inl_gas and inl_si at the four corners. The trackhold block bench
       prints the lag, the pedestal and its bend, and the droop over the
       hold at every corner.
   * - At ff 1.7 V 85 C inl_si read 1.62% (held steps 158.8, 154.7, 148.3
       and 132.4 mV), because the shaper's second-stage pair left its
       linear range on a 200 fC pulse that peaks at 1.469 V.
     - serious
     - The second stage's input pair is source degenerated, with its Miller
       capacitor, driver and nulling resistor sized to keep its margin.
     - inl_si_low_supply and inl_gas_low_supply, the inl rows at ff_hot
       with vdd at 1.7 V.
   * - A second full-scale charge on the tail of the first reads low in the
       solid-state range (11.3% at 2 us at ss_cold_rclow) and high in the
       gas range, and no event rate was stated.
     - minor
     - The datasheet states the pile-up error by spacing and the smallest
       spacing for a 1% error.
     - make pileup at tt and ss_cold_rclow, recorded in the datasheet.
   * - The event, baseline, bypass and inl decks waited 20 us after the reset
       for the CSA's DC, and 150 of them ran under mismatch, so CI took
       127 min of CPU. Both reset and clamp low from t = 0 put deconv_out
       at 0.13 V instead of 0.70 V at ff_hot with zero drift.
     - minor
     - Those decks and the pz and trim decks start from the operating point
       with the reset low and the clamp closed until 1 us, and fire at 5 us
       (4 us for trim). A run whose operating point fell back to a
       transient one fails.
     - drift_pct at every corner (drift row). Tcl tests of the fallback
       check, including a deck that falls back. CI's CPU time.
   * - The stability bench's running unwrap turned a step of nearly 180
       deg the wrong way (pm_csa_reset_gas_deg 463.6 deg at ss_cold), and
       the pz bench fired 3 us after the reset on a moving CSA DC.
     - minor
     - The margin is read from the crossing phase modulo 360 deg, and a
       crossing that the sweep does not resolve fails. The pz bench starts
       from the operating point and prints its drift.
     - Tcl tests margin-step, margin-negative and margin-coarse. pz at every
       corner with drift_pct.
   * - make datasheet stopped after CI, because the plots read the event
       bench's file as two vectors when it writes four.
     - minor
     - The plots read the four vectors at the decks' event time, and CI
       makes the plots from its own run.
     - CI (make plots-check).
   * - inl_gas read 1.43% at ss_cold_rclow over 21 charges, because a
       closed trim gate in R3 lost conduction at large swings.
     - serious
     - The gates that code 6 closes sit at the virtual ground, and every
       trim gate is low-Vt.
     - inl_gas and inl_si over 21 charges.
   * - wake_baseline read out against an active channel, which settles to
       another DC.
     - minor
     - out is read against its own value 60 us after ready.
     - wake: settle_drift_pct over the last 10 us, which fails above 0.05%.
