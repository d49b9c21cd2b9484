ENC attempt 4: the summing amplifier's degenerated loads
========================================================

Change
------

The filter's summing amplifier had mirror loads XM3 and XM4 whose gm
(119 uS) was above its input pair's (78 uS), so they gave 0.41 and 0.42 mV
at `out` at tt. The amplifier now has an input pair of W 24 and low-Vt
mirror loads of W 12 with 20 kOhm source resistors (XRS3, XRS4), which
brings the loads' gm near 40 uS against 120 uS for the pair. The OTA-C
mirrors became W 20 L 4, which moves their pole from about 1.2 MHz, inside
the shaper's band, to about 5 MHz, so common tail noise cancels in them.

Figures
-------

ENC estimates from `.noise` in track mode, gas range, 10 pF (noise bench at
each corner on the design of this attempt, on the first channel's CSA), in
e- rms.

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
   * - Pair W 24, low-Vt loads W 6 with 30 kOhm
     - 2052 / 831
     - 1683 / 711
     - 3233 / 1261
   * - Loads W 12 with 20 kOhm (kept)
     - 2058 / 833
     - 1689 / 713
     - 2435 / 939

The first cut put the input pair in triode at ff_hot (Vds 0.12 V against
Vdsat 0.14 V), where the tail's current noise and the bias core's noise
reached the output. The second cut fixed that.

Breakdown that led to the next attempt
--------------------------------------

The filter's share at tt fell to 0.25 mV (input pair 126 uV each, the first
section's tails 90 uV each, loads 38 and 47 uV), against a budget of about
0.22 mV. Most of the remaining noise was the CSA's (1.33 of 1.55 mV at
`out` at tt). Outside the CSA and the filter, the per-device summary named
the reference string and the shaper's mirror loads, which the next attempt
takes on.
