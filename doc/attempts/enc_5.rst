ENC attempt 5: reference strings and shaper loads, then the filter extracted
============================================================================

Change
------

The resistor between vref_sh and vref_dec (RMID) gave 0.16 mV at `out` at
tt, and its noise reached both references in opposite sense whatever their
capacitors: larger capacitors alone moved the output noise only from 1716
to 1700 uV. The references now come from two strings of 3 uA each with 5 pF
on each node, and the bias block fell from 0.51 to 0.44 mV. The shaper's
mirror loads went from L 2 to L 8, which brings their gm to about a third of
the low-Vt pair's, and the shaper fell from 0.65 to 0.53 mV. A 600 kOhm and
4 pF filter on the bias sinks' gates took another 54 uV off but broke the
wake-up (wake read a 39.9% baseline error and no event step), so it was
removed. The filter was then drawn and extracted, capacitance only.

Figures
-------

ENC estimates from `.noise` in track mode, gas range, 10 pF, in e- rms.

.. list-table::
   :header-rows: 1

   * - Design
     - tt enc / enc_fast
     - ss_cold enc / enc_fast
     - ff_hot enc / enc_fast
   * - Strings and shaper loads, first CSA (noise bench at tt only)
     - 2176 / 883
     - not run
     - not run
   * - Attempts 1, 2, 4 and 5 kept, filter schematic
     - 1487 / 596
     - 1277 / 536
     - 1713 / 655
   * - The same, filter drawn and extracted (CI run of 578f915)
     - 1494 / 601
     - 1285 / 540
     - 1730 / 666

Analysis: the row is out of reach within the power row
------------------------------------------------------

At ff_hot the output noise is 1359 uV rms at `out` (1730 e-). The CSA's
input device alone gives 778 uV, which is 994 e-, and with its folding sink
973 uV, which is 1242 e- (`make noise-breakdown CORNER=ff_hot`). Those two
devices alone are above the specification's 1200 e-, whatever the rest of
the channel does.

Both terms fall only with more current. The input device's white noise goes
as 1/sqrt(gm), and at gm/Id 17 it is near weak inversion, so gm grows no
faster than its current. The sink carries the same current as the input
device, and its noise referred to the input goes as sqrt(gm_sink)/gm_input.
Bringing the pair from 1242 to about 1000 e- (leaving room for the feedback
units, the shaper and the filter) needs about 1.54 times their current
(1.242 squared), 130 uA more at 1.8 V, or 0.23 mW, and their 1/f share does
not fall with current at all. The channel draws 0.789 mW at tt against the
specification's 0.8 mW, so that current is not available. The feedback
units' current is set by the swing, Cf and tau_f (about 17 nA a unit for any
R and N that keep tau_f), and the shaper's resistors can only shrink if its
output stages draw more. The row therefore stays in signoff/pending as out
of reach, printed with its best figure.