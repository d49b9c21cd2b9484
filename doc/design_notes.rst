Design notes
============

Each design failure met while the channel was built is kept here with its
cause and its fix, or with its status where it stays open. Figures name the
bench and corner that gave them.

Filter operating point
----------------------

The first channel runs gave a filter output stuck at 9 mV and a gain near
zero (event, tt). The summing node of the deconvolution filter has no DC path
but its pseudo-resistor, whose resistance at zero bias (about 7e13 Ohm at tt)
is below what an operating point can resolve, so the node settled anywhere.
In use the clamp sets that node at every wake-up. Every transient bench now
starts with reset high until 1 us and the clamp closed until 2 us, as the
sequencer does, and events come at 4 us. The noise and stability benches
need an operating point with the clamp open, so they place a 10 GOhm
resistor across the summing node as a stand-in for the clamped charge. Its
noise is three orders below the channel's.

Folding-sink noise
------------------

The first CSA gave an ENC of 40,000 e- (noise, tt). Its sink mirror diode
fed its own noise to 53 sink units. A filter of 4 MOhm and 3.3 pF between
the mirror diode and the sink gates brought the channel to 2,400 e-. The
filter settles in about 30 us, so a switch driven by reset shorts its
resistor while the CSA is reset.

CSA at ff_hot
-------------

The first CSA railed at ff 1.9 V 85 C: its input device in weak inversion
(W/L 1000) left the input DC at 1.57 V, and the feedback divider's node had
to sit 0.2 V above it. The input device is now W/L 300 and the divider node
is referenced to vdd, so the output DC sits 0.3 to 0.4 V below vdd at every
corner.

Filter speed
------------

With the first summing OTA (2.7 MHz closed-loop bandwidth) a 200 fC charge in
the solid-state range made the filter output kick 170 mV the wrong way and
slew for 300 ns, and inl_si read 300% (tt). A class-AB output stage with a
larger Miller current gives 12 MHz and a 44 ns step at tt, and inl_si is
0.14%.

Peaking time in the channel
---------------------------

The shaper was trimmed on its own bench to peak 200 ns after an ideal step.
In the channel a fast charge peaked at 231 ns, because the CSA's rise and the
filter's bandwidth add their own delay. The shaper's signal-path resistors
were scaled by 0.87, which gives 204 ns for a fast charge and 264 ns for the
gas event (event, tt). The gas range therefore holds at 260 ns, its own
typical peaking time, and the solid-state range at 200 ns.

Power-down current
------------------

The power bench first read 3.6 uA one microsecond after en fell. The mirror
gates of every block drift off slowly once the bias stops, and the current
is 0.45 uA after 10 us. The bench reads the power-down current 10 us after
en falls.

Wake-up from power-down
-----------------------

In power-down the CSA's input node drifted to about 1.6 V. When the bias came
up the input device was off, the folding sink pulled the CSA output to about
20 mV, and the reset-mode feedback could move the 10 pF input by only about
1 uA, so the woken channel never settled (wake, tt: the 100 fC event after
ready gave no pulse). A switch that joined the CSA output to its input while
the bias was off was tried first and removed: the diode-connected amplifier
settled too slowly with 14 pF on the joined node and latched again at
release. The CSA now has two clamps that act only while reset is high, one
pulling the input down by up to 5 uA while the output sits a threshold below
it and one feeding it from the fold node when it is too low, and four extra
sink units that speed up the sink bias during reset. The woken CSA reaches
its active operating point about 5 us after en, and the gas-range wake
figures are 0.05% (baseline) and 0.06% (event step) at tt.

The ss_cold wake run first failed to start: the bias block's start-up sensor
(a pfet_01v8 of W 0.42 um and L 20 um) has a negative Pclm in the kit's ss
model, which ngspice refuses. It is now 0.5 um wide.

The first wake bench put its 100 fC event at 32 us, inside the 20 us window
after ready once the bias interval grew to 60 cycles, and the window then
measured the event itself. The event now comes at 34 us.

In the solid-state range a full-scale charge 1 us after ready gives the same
peak as an active channel, but about 10 ns later at ss_cold, so the
point-by-point tracking figure of wake_si reads 12% there on the pulse's
edges. The cause was the summing amplifier's pull-up gate, and the section on
that gate below gives the fix.

Power
-----

With the CSA waking properly the power bench read 0.844 mW at tt against
0.8 mW (the earlier 0.47 mW came from a CSA that had never woken). The
folding sink went from 53 to 46 units of 5 uA, which gives 0.766 mW and
raises the CSA's white noise by about 7%.

Headroom at ss_cold
-------------------

The low-Vt input device and the divider's reference keep the CSA's output
DC apart from its input DC. With 200 fC in the solid-state range at ss
1.7 V -20 C the CSA block bench gives an input DC of 0.917 V, an output DC
of 1.109 V, a 513 mV swing and 68 mV as the smallest Vds over Vdsat of the
signal path at the bottom of the swing (csa_tb, second cut). The channel's
inl_si at ss_cold is 0.40% of full scale (signoff run, all corners).

Noise
-----

This failure is open. The channel's ENC against the 50 fC gas event is
about 1850 to 2700 e- over the corners (noise), against 1200 e-. Per-device
contributions at tt (ngspice's noise contributions, with the third-cut CSA,
before the sink went to 46 units) were, in e-: CSA input device 1049,
folding sink 886, CSA cascode bias 710 and 506, bias core 702, the filter's
summing OTA input stage 552 and 533, the divider's cancel unit 461. The
shaper and track-and-hold together give about 590 uV of the 1.8 mV at
`out`. The plan's budget of 850 e- took the later stages at 150 e- and the
CSA's bias network as silent. The filter passes the CSA's low-frequency
noise that an ideal CR-RC2 would reject, so the channel-to-block ratio is
about 3.6 rather than the 2.2 to 2.75 of the plan's noise gains. A larger
K0 lowers the filter's noise gain: the fit gives a worst ideal residual of
0.65% at K0 0.55 and 0.99% at K0 0.6, against 0.30% at the K0 of 0.46 in
use. That trade, a quieter cascode and sink bias, and lower-noise summing
and shaper amplifiers are the next steps.

Filter amplifier noise
----------------------

A per-device .noise at tt (noise bench, track mode) gave the filter 0.66 mV
rms of the 1.70 mV at `out`. The summing amplifier's mirror loads XM3 and
XM4 gave 0.41 and 0.42 mV, half of it 1/f, because their gm (119 uS) was
above the input pair's (78 uS). The input pair gave 0.17 mV each. The OTA-C
tail diode XMB4 gave 93 uV. Common noise on the two tails of a section
should cancel in its mirror, but the mirror's pole (W 40, L 8) sat near
1.2 MHz, inside the shaper's band, so it did not.

The summing amplifier now has an input pair of W 24 and low-Vt mirror loads
of W 12 with 20 kOhm source resistors (XRS3, XRS4), which brings the loads'
gm near 40 uS against 120 uS for the pair. The low Vt and the width keep the
input pair 150 mV out of triode at ff 1.9 V 85 C despite the 0.2 V drop on
the resistors. The wider pair cost phase margin in bypass until RZ went from
L 32 to L 22. The OTA-C mirrors are now W 20 and L 4, which moves their pole
near 5 MHz. The slow mirror had also shifted the lowpass corners, so at the
same RT1 and RT2 the block testbench now measures T1 0.49 us and T2 4.50 us
(0.42 and 4.25 us before), and the channel's residual fell from 0.55 to
0.31% at tt and from 1.14 to 0.77% at ss_cold (baseline). The filter's share
at tt is 0.25 mV, with the input pair at 126 uV each, the first section's
tails at 90 uV each and the loads at 38 and 47 uV. Its budget is about
0.22 mV.

With L 4 the mirrors' trim (MP1B W 19.75, MP2B W 19.65) leaves lp1 7 mV and
lp2 11 mV above out at tt. Trimming both to zero (W 19.55 and 19.4) was
tried and raised residual_pct from 0.31 to 0.37% at tt and from 0.77 to
0.83% at ss_cold, lowered it from 0.40 to 0.31% at ff_hot, and raised the
worst of 30 samples from 1.86 to 1.95%, so the first trim was kept.

A filter on the tail bias was checked first with an ideal quiet source on
the gates of XMB1 and XMB3, which bounds what any R C can do. The output
noise rose from 1.545 to 1.548 mV at tt and from 1.780 to 1.795 mV at
ff_hot, because the bias core's noise reaches the CSA and the filter's tail
with opposite signs and partly cancels. No tail filter was added, so the
cell needs no power-down pull for it. Check this again once the CSA's bias
noise is lower.

The table gives enc_e and enc_fast_e in e- from the noise bench.

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss_cold
     - ff_hot
   * - Starting point
     - 2232, 907
     - 1854, 785
     - 2686, 1041
   * - Input pair W 24, low-Vt loads W 6 with 30 kOhm, RZ L 22, OTA-C
       mirrors L 4, tails 4 times wider
     - 2052, 831
     - 1683, 711
     - 3233, 1261
   * - Loads W 12 with 20 kOhm
     - 2058, 833
     - 1689, 713
     - 2435, 939

The first cut put the input pair in triode at ff_hot (Vds 0.12 V, Vdsat
0.14 V), where the tail's current noise and the bias core's noise passed to
the output. The second cut fixed that. Most of the remaining noise is the
CSA's (1.33 of 1.55 mV at `out` at tt).

Summing amplifier wake-up
-------------------------

The class-AB pull-up gate pg is biased from ib_dec through XMRQ, about
1 MOhm. After a wake it sat about 280 mV high and returned at about
1.2 mV/us, so at ss_cold a full-scale charge 1 us after ready peaked about
10 ns late and wake_si read 12.2% (tracking_pct). A PMOS switch (XSPG,
W 0.42, L 0.35) now joins pg to ib_dec while the clamp is closed, so every
wake and every range change restores it. In power-down the clamp is closed
and ib_dec rises to vdd, so pg follows and the pull-up stays off.

.. list-table::
   :header-rows: 1

   * - Corner
     - tracking_pct before
     - tracking_pct after
   * - tt
     - 2.1
     - 0.0053
   * - ss_cold
     - 12.2
     - 0.037
   * - ff_hot
     - 0.056
     - 0.072

OTA-C tail headroom
-------------------

At ss 1.7 V -20 C with a 200 fC fast charge in the solid-state range, the
first section's tails XMT1A and XMT1B had 31 to 34 mV of Vds over Vdsat at
baseline and 17 mV on the edge, against 50 mV. The tails, XMT2A, XMT2B and
their diode XMB4 are now four times wider at the same L, so they sit in weak
inversion. The first section's tails keep 81 mV at baseline and 64 mV on the
edge, and the second section's 87 mV or more. The tails' noise rose by about
20%, which the table above includes.

Baseline mismatch
-----------------

baseline_mismatch read 1.90% of peak at its worst of 30 samples (tt). Each
sample was rerun with the kit's mismatch left on in one group of devices and
set to zero in the others, with the same seeds. The copies of the kit's
device models with zero mismatch still draw their random numbers, so every
sample keeps its draw. The figures are residual_pct over 30 samples, against
0.555% with no mismatch.

.. list-table::
   :header-rows: 1

   * - Mismatch only in
     - Worst
     - Mean
     - Sigma
   * - Every device
     - 1.90
     - 0.84
     - 0.40
   * - CSA
     - 1.97
     - 0.83
     - 0.35
   * - CSA divider units (XM15, XM19, XM21, XM23)
     - 2.07
     - 0.80
     - 0.36
   * - CSA pair 1 (XM19) alone
     - 1.86
     - 0.79
     - 0.35
   * - CSA cancel mirror (XM12, XM13, XM16, XM18, XM20 to XM24)
     - 0.79
     - 0.55
     - 0.08
   * - CSA Rf, Cf and ib_fb mirror
     - 0.56
     - 0.56
     - 0.004
   * - Deconvolution filter
     - 0.77
     - 0.57
     - 0.07
   * - Shaper
     - 0.77
     - 0.58
     - 0.10
   * - Bias and track-and-hold
     - 0.65
     - 0.56
     - 0.03

The CSA's feedback divider sets tau_f through the share of pair 1 (XM19, one
pfet_01v8_lvt unit of W 0.5 and L 4 at about 17 nA) among its 50 units. Its
Vth spread of about 8 mV moves that share by tens of percent in weak
inversion, and nothing in the filter or the shaper can follow a spread that
differs from one channel to the next. With the divider units (XM15, XM19,
XM21, XM23) at W 1 and L 8, the same W/L with four times the area, the worst
of 30 is 0.96% (tt, mean and filter as now). The filter's own spread, with
the changes above, is 0.63% worst and 0.08% sigma.

A retrim of the lowpass resistors (RT1 L 460, RT2 L 1300) centres the
residual 1 us after the peak and gives 0.35, 0.26 and 0.39% at tt, ss_cold
and ff_hot, against 0.31, 0.77 and 0.40% now. Its worst of 30 is 1.93%,
because the worst samples peak later in the window, so it was not adopted.

`make mismatch` runs the baseline bench over 300 samples at tt on two
processes, in build/mismatch, and prints the worst, mean and sigma of
residual_pct. With the CSA as it stands it gives a worst of 2.40%, a mean of
0.68% and a sigma of 0.32%, and 8 of the 300 samples lie over 1.5%. With
the CSA's divider units at W 1 and L 8 the same 300 samples give a worst of
1.28%, a mean of 0.52% and a sigma of 0.21%.
