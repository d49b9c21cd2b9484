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
     - wake: baseline_pct against an active channel's DC, and event_error_pct
       for a 100 fC gas event after the window.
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
     - Low-Vt input, and the feedback's reference sets the output DC above
       the input DC.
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
     - Clock gating except while counting, 5 uA in the budget. The first-cut
       sequencer still clocks every flop, and the gate comes with the flow.
     - Not built yet: the gate netlist in the power bench.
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
