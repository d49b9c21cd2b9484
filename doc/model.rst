Channel model
=============

The channel model is a real-number SystemVerilog description of one
laidecon channel (model/laidecon_model.sv). It runs in Icarus
(``iverilog -g2012``) with a fixed time step of 1 ns and exact exponential
updates, and it instantiates the wake-up sequencer from rtl/sequencer.sv, so
the same RTL drives the model and the transistor channel. You use it for
records that are too long for transistor-level simulation, and to check the
sequencer against the channel's wake-up dynamics.

Every number in the model comes from a parameter file that is read at run
time, so one compiled model serves every corner. The model bench writes that
file from block simulations at the corner under test.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - current
     - in, real
     - detector current in amperes, read once per step as the mean over the step before
   * - hold
     - in
     - 1 freezes the output (track-and-hold)
   * - clk
     - in
     - sequencer clock, 10 MHz in every bench
   * - en
     - in
     - 0 powers the channel down
   * - range
     - in
     - 1 selects the solid-state range
   * - out
     - out, real
     - channel output in volts
   * - ready
     - out
     - the sequencer's ready

Stages
------

Each stage works on its deviation from its own baseline.

CSA
  A charge integrator, ``dv/dt = g i - v/tau_f``, with the gain ``g`` (volts
  per coulomb, negative because the output falls) and ``tau_f`` of each range,
  followed by one pole for its rise time. While reset is high the output
  sits at its baseline. When reset falls the output starts from the step that
  the release leaves and decays with ``tau_f``. The step after a wake from
  power-down and the step after a range change are separate parameters.

Deconvolution filter
  The summing amplifier solves ``K0 y + K1 y/(1+sT1) + K2 y/(1+sT2) = x`` in
  each step, with ``x`` the CSA output since the clamp opened, and scales
  ``y`` by the filter's DC gain. While clamp is high both sections are
  empty and the output sits at its baseline. The charge that the clamp
  leaves on the summing node enters as an input step (deconv_clamp_step).
  When range_q is 1 the filter is a plain gain (deconv_bypass_gain).

Shaper
  A CR section with its pole-zero, ``A (tau_d/tau_z)(1+s tau_z)/(1+s tau_d)``,
  followed by two RC sections ``tau_1`` and ``tau_2``, on top of the shaper's
  DC output.

Track-and-hold
  ``out = th_gain vin + th_offset`` in track mode, frozen at the rising edge
  of hold.

Wake-up
  While bias_en is low every stage is empty and the output sits at
  off_level (0 V). The reset and clamp states of the sequencer are followed
  as above, so the output stays at its baseline until the clamp opens, and
  from then on the CSA's release step passes through the filter and the
  shaper as it does in the channel.

Parameter file
--------------

The file holds one ``name value`` pair on a line, in SI units. Blank lines
and lines that start with ``#`` are skipped. You give its path with
``+model_parameters=PATH``. A missing file, a missing or repeated name, an
unknown name, a word in place of a number or an extra field stops the run
with ``$fatal``. No parameter has a default.

The model bench (``signoff sim signoff/laidecon.toml model --corner CORNER``)
writes model_parameters.txt in its run folder. model/parameters_tt.txt is a
copy of the file that ``make model-check`` writes, and the sequencer bench
reads it. At tt the model bench also prints the largest change of a fresh
parameter from that copy (committed_change_pct), and the row
``model_parameters`` holds it to 1%. When a block changes, ``make
model-parameters`` refreshes the copy.

.. list-table:: Parameters at tt (make model-check)
   :header-rows: 1

   * - Name
     - Value
     - Block bench and fit
   * - csa_gain_gas, csa_gain_si
     - -4.86e12, -2.47e12 V/C
     - CSA, 50 fC and 100 fC fast charges, exponential fit from 0.5 to 40 us
   * - csa_tau_gas, csa_tau_si
     - 10.03, 9.84 us
     - the same fit
   * - csa_rise_gas, csa_rise_si
     - 27, 17 ns
     - time to 63% of the step from the charge's middle
   * - csa_wake_step_gas, _si
     - 0.51, 0.51 mV
     - CSA output 1 to 10 us after the reset release of a wake, fitted with tau_f
   * - csa_range_step_gas, _si
     - 5.1, -33.3 mV
     - the same after a range change into that range
   * - deconv_k0, k1, k2
     - 0.448, 0.206, 0.346
     - filter, -0.1 V input step, two-exponential fit (fit_tail::fit_step)
   * - deconv_t1, deconv_t2
     - 0.460, 4.12 us
     - the same fit
   * - deconv_gain, deconv_bypass_gain
     - -1.014, -0.994
     - settled output over the input step
   * - deconv_clamp_step
     - 4.6 mV
     - settled output after the clamp opens, referred to the input
   * - shaper_gain
     - 4.49
     - shaper, 50 mV input step, plateau and area kept exact, poles fitted
   * - shaper_tau_d, tau_1, tau_2
     - 82.9, 84.5, 86.2 ns
     - the same fit
   * - shaper_tau_z
     - 9.92 us
     - the same fit
   * - shaper_dc
     - 0.792 V
     - shaper output before the step
   * - th_gain, th_offset
     - 0.984, -0.484 V
     - track-and-hold, DC sweep over 0.6 V from the shaper's level

Model bench
-----------

The bench ``model`` in signoff/laidecon.toml runs benches/model.tcl at one
corner. It includes the corner's header and netlist in its own decks
(benches/model/), so the filter is the extracted layout as in every channel
bench. Each block is biased by its own copy of the bias cell and loaded by
its next stage. The CSA bench runs a charged and a quiet copy side by side
and fits the difference, because the CSA's bias filters still drift by a few
millivolts for tens of microseconds after a wake.

The bench then runs the model on the 50 fC gas event at 40 us (en at 1 us,
gas range, tracking), takes the sequencer's edges from that run, and drives
laidecon_core at the same corner with the same edges and the same event. It
prints the value 1 us after the peak, in percent of the peak, of the model
(model_residual_pct) and of the transistors (channel_residual_pct), and
their difference (residual_error_pct), which the row ``model`` holds to
0.5. The bench never reads the channel run for a parameter. Both model
testbenches take the detector's charge from one package,
benches/model/detector.sv, which follows the same gas hyperbola and 5 ns
fast charge as the SPICE detectors, and the block decks take their event and
step times from the bench, so that the fit windows and the decks cannot part.

.. list-table:: Model bench, one corner at a time
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Difference
     - CPU
   * - tt
     - -0.472%
     - -0.272%
     - 0.200%
     - 52 s
   * - ss_cold
     - -0.859%
     - -0.643%
     - 0.216%
     - 68 s
   * - ff_hot
     - 0.045%
     - 0.279%
     - 0.234%
     - 63 s

The figures come from ``signoff sim signoff/laidecon.toml model --corner
CORNER --out build/model_CORNER -j 1``, and tt again from ``make
model-check``. The model's peak is 4 to 6% below the channel's (229 mV
against 241 mV at tt), because the shaper fit keeps its low-frequency terms
exact and leaves the error on the pulse.

Long records
------------

``make model-inl`` and ``make model-train`` run the model with the tt
parameters of ``make model-check`` (they run it first when its folder is
missing). Every event comes at 20 us, after the sequencer's ready.

.. list-table:: Long records at tt
   :header-rows: 1

   * - Record
     - Command
     - Result
   * - INL, gas, 41 gas events 0 to 100 fC, held 260 ns after the start
     - make model-inl
     - 1.2e-8% of full scale, 4.51 mV/fC, full scale 451 mV
   * - INL, solid-state, 41 fast charges 0 to 200 fC, held 200 ns after the start
     - make model-inl
     - 9.5e-9% of full scale, 2.84 mV/fC, full scale 568 mV
   * - 50 fC gas events at 10 kHz, 6 events
     - make model-train
     - baseline shift -0.019 mV (-0.008% of the peak), peak error -0.006%
   * - 50 fC gas events at 100 kHz, 20 events
     - make model-train
     - baseline shift 1.51 mV (0.66% of the peak), peak error 0.59%

The two INL records take 31 s of CPU and the two trains 41 s. The INL of the
model is zero to rounding, as a linear model must give, so these records
check the hold timing and the gain of each range and nothing more.

The baseline shift is the largest output change just before an event,
against the output before the first one. The peak error is the largest
difference between an event's peak and the first event's peak, both over
the output before the first event.

Sequencer check
---------------

benches/sequencer_model_tb.sv runs the model with the sequencer and checks
that the output stays within 1% of full scale of its settled value at every
step while ready is high. Full scale is the held step of a 100 fC gas event
(gas range) or of a 200 fC fast charge (solid-state range) in a channel that
has been active for 100 us. The testbench wakes the channel in the gas range,
changes to the solid-state range and back, then powers down and wakes in the
solid-state range. benches/sequencer.tcl runs it after the reset testbench
and prints the sum of both failure counts. With model/parameters_tt.txt the
largest error while ready is 0.047% (gas) and 0.180% (solid-state), and
ready comes 15.3 us after en and 7.3 us after a range change.

What the model leaves out
-------------------------

The model is linear and noiseless. You must not read the following from it:

* the CSA's swing limit and any other saturation, so a charge above full
  scale gives a proportionally larger output
* noise of every kind
* the shaper's pulse shape beyond three real poles, so its peak is a few
  percent low and about 20 ns early against the transistors
* the summing amplifier's and the track-and-hold's own bandwidth, the hold
  pedestal and droop
* the settling of the CSA's bias filters after a wake, which moves the CSA
  output by a few millivolts over tens of microseconds
* the bias cell's start-up, and the output while powered down (off_level
  stands in for it)
* mismatch, supply and temperature inside one run (each corner has its own
  parameter file)
