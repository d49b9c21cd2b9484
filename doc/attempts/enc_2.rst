ENC attempt 2: input device near weak inversion
===============================================

Change
------

The CSA's input device became a standard-Vt pfet_01v8 of W 1000 and L 0.5
in 40 fingers, in place of the low-Vt W 450 L 1.2. At 241 uA its gm rises
from 2.6 to 4.0 mS (gm/Id 17) with Cgg 2.1 pF, close to the 10 pF detector's
optimum for this current. The low-Vt device at L 0.5 would have put the
input DC at 1.70 V at ff_hot, so the standard threshold is used. The replica
diode XM17 that sets the idle divider pairs' drains became the same device
type at the same current density.

Figures
-------

ENC estimates from `.noise` in track mode, gas range, 10 pF (noise bench at
each corner on the design of this attempt, attempt 1 kept), in e- rms.

.. list-table::
   :header-rows: 1

   * - Design
     - tt enc / enc_fast
     - ss_cold enc / enc_fast
     - ff_hot enc / enc_fast
   * - Attempt 1
     - 2025 / 823
     - 1694 / 717
     - 2421 / 938
   * - Input device W 1000 L 0.5
     - 1734 / 699
     - 1512 / 636
     - 2001 / 767

With the headroom and reset clamp repairs that followed, the kept design
read 1747 / 704 (tt), 1523 / 641 (ss_cold) and 2013 / 771 (ff_hot).

Breakdown that led to the next attempt
--------------------------------------

A per-device `.noise` of the kept design at tt gave 1.374 mV rms at `out`,
0.956 mV of it from the CSA: input XM1 0.647, folding sink XM2 0.518, cancel
unit XM20 0.359, divider unit XM19 0.205, load XM4 0.193 mV. The sink was
now close to the input device, and its current is the same 241 uA, so the
next attempt tries to make the sink's current useful gain as well (current
reuse).
