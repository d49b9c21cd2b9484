ENC attempt 3: current reuse (removed)
======================================

Change
------

The folding sink was made an AC-coupled NMOS input, first W 200 L 1, then
W 270 L 2, its gate fed from the detector input through 10 pF and biased
through R2. The sink's 241 uA then adds its own gm to the PMOS input's, so
the same current serves both devices. It was tried because the sink was the
second largest term after attempt 2 and more current was not available
within the power row.

Figures
-------

ENC estimates from `.noise` in track mode, gas range, 10 pF (noise bench at
each corner on the design of this attempt, attempts 1 and 2 kept), in e-
rms.

.. list-table::
   :header-rows: 1

   * - Design
     - tt enc / enc_fast
     - ss_cold enc / enc_fast
     - ff_hot enc / enc_fast
   * - Attempt 2
     - 1734 / 699
     - 1512 / 636
     - 2001 / 767
   * - NMOS sink as a second input
     - 1858 / 745
     - 1600 / 671
     - 2162 / 824

The change was removed.

Breakdown that led to the next attempt
--------------------------------------

The coupled gm worked as intended: the PMOS input's share fell from 0.65 to
0.37 mV. But the kit's nfet_01v8 gives two to two and a half times the
thermal noise of the pfet for the same gm, plus a 1/f term of its own, and
R2's current noise lands on the input, so the sink alone gave 0.86 mV. With
the CSA back at attempt 2, the largest terms outside it were the filter's
summing amplifier loads (0.41 and 0.42 mV at tt, half of it 1/f), which
the next attempt takes on.
