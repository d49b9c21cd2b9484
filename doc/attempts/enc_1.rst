ENC attempt 1: load and cascode gates filtered
==============================================

Change
------

The CSA's load XM4 and cascode XM3 take their gates through their own
filters of 2 MOhm and 3.2 pF (R3 C4, R4 C5), about 20 kHz each. Switches
short both resistors during reset, as on the sink's filter. It was tried
because the first channel's per-device noise put the bias core's noise,
passed through the load and cascode gates, among the largest terms. A
capacitor on the cascode bias alone had made the channel worse (3286 e- at
tt), since the bias noise reaches the load and the cascode in step and the
two paths partly cancel, so both gates are filtered together.

Figures
-------

ENC estimates from `.noise` in track mode, gas range, 10 pF (noise bench,
`signoff sim signoff/laidecon.toml noise` at each corner on the design of
this attempt), in e- rms.

.. list-table::
   :header-rows: 1

   * - Design
     - tt enc / enc_fast
     - ss_cold enc / enc_fast
     - ff_hot enc / enc_fast
   * - First channel
     - 2232 / 907
     - 1854 / 785
     - 2686 / 1041
   * - Gates filtered
     - 2025 / 823
     - 1694 / 717
     - 2421 / 938

Breakdown that led to the next attempt
--------------------------------------

The bias core's share at `out` fell from 0.31 to 0.14 mV, and XM8 and XM9
left the list of large terms. The input device then stood first (about
0.65 mV at tt) at gm/Id 10.8, and the folding sink second. The sink and the
load are referred to the input through the input device's gm, so a larger
gm at the same current lowers all three: the next attempt moves the input
device towards weak inversion.
