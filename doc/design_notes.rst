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
corner. The later input device is a standard-Vt pfet_01v8 of W/L 2000, whose
threshold holds the input DC at 1.05 V at ff_hot and 0.62 V at ss_cold
(csa_headroom and csa_tb).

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
measured the event itself. The event now comes after the window.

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

The divider's reference keeps the CSA's output DC apart from its input DC.
The block bench csa_tb uses ideal bias currents, so the headroom is taken
in the channel with its own bias by benches/blocks/csa_headroom.sp, at the
ss_cold corner (ss devices, high resistors and capacitors, 1.7 V, -20 C).
A DC input current holds the output 500 mV under its DC in the solid-state
range, which is where the bottom of a 200 fC swing puts every device. The
bench prints Vds over Vdsat for each signal-path device.

.. list-table:: Vds over Vdsat at the bottom of the swing, ss_cold, mV
   :header-rows: 1

   * - Device
     - Before
     - Now
   * - XM1 input
     - 1130
     - 1211
   * - XM2 folding sink
     - 83
     - 96
   * - XM3 cascode
     - 124
     - 145
   * - XM4 load
     - 956
     - 966
   * - XM19 divider unit
     - 62
     - 388
   * - XM20 cancel unit
     - 904
     - 573

The sink units went from W 2 to W 2.5 (L 12), which lowers their Vdsat, and
the cascode bias diode XM9 from W 1 to W 1.1, which lowers the fold node to
0.42 V. The channel's inl_si at ss_cold is 0.40% of full scale (inl_si).

ENC
---

This row is open. ENC is an estimate from `.noise` in track mode, referred
to the 50 fC gas event's charge (enc_e, the specification's figure) and to
a fast 20 fC charge (enc_fast_e, reported as the project's row enc_fast).
The event-referred figure is about 2.5 times the delta-charge one, because
only about 40% of the gas event's charge arrives within the 260 ns peaking
time. Five changes were recorded, each against the noise bench at tt,
ss_cold and ff_hot. The sections below give the details of each.

.. list-table:: ENC of the channel (noise), enc_e / enc_fast_e in e- rms
   :header-rows: 1

   * - Design
     - tt
     - ss_cold
     - ff_hot
   * - First channel
     - 2232 / 907
     - 1854 / 785
     - 2686 / 1041
   * - CSA load and cascode gates filtered
     - 2025 / 823
     - 1694 / 717
     - 2421 / 938
   * - CSA input device near weak inversion
     - 1734 / 699
     - 1512 / 636
     - 2001 / 767
   * - CSA with current reuse (removed)
     - 1858 / 745
     - 1600 / 671
     - 2162 / 824
   * - Summing OTA loads degenerated, first CSA
     - 2058 / 833
     - 1689 / 713
     - 2435 / 939
   * - Reference strings and shaper loads, first CSA
     - 2176 / 883
     -
     -
   * - All kept changes, filter schematic
     - 1487 / 596
     - 1277 / 536
     - 1713 / 655
   * - All kept changes, filter drawn and extracted
     - 1494 / 601
     - 1285 / 540
     - 1730 / 666

The last row is from `signoff run signoff/laidecon.toml --only spec` on the
extracted filter. At ff_hot the output noise is 1.36 mV, of which the CSA
gives 1.12 mV (input device 0.78, folding sink 0.59, feedback cancel unit
0.41, divider unit 0.23, load 0.22), the shaper 0.63 mV (R2 and R1 0.25 and
0.20, the mirror loads and pairs about 0.15 each), the filter 0.35 mV and
the bias 0.29 mV (`make noise-breakdown CORNER=ff_hot`). Removing the shaper
altogether would still leave 1520 e- at ff_hot. The CSA's input device and
its sink take 241 and 258 uA of the 0.78 mW that the channel draws at tt
(0.8 mW allowed), the feedback units' current is fixed by the swing, Cf and
tau_f, and the shaper's resistors can only shrink if its output stages draw
more. Within this power the row is out of reach of the five changes above,
and it stays in signoff/pending with its best figures.

CSA noise, second pass
----------------------

Three changes to the CSA were tried in turn against the noise bench. Each
row gives enc_e and enc_fast_e in e- rms, and each change is kept in the
rows below it unless the row says otherwise. The first row is the CSA before
these changes, at ss_cold and ff_hot from the last CI run, which keeps
enc_e only.

.. list-table:: ENC of the channel (noise bench), e- rms, enc_e / enc_fast_e
   :header-rows: 1

   * - CSA
     - tt
     - ss_cold
     - ff_hot
   * - Before
     - 2232 / 907
     - 1854
     - 2686
   * - 1: load and cascode gates filtered
     - 2025 / 823
     - 1694 / 717
     - 2421 / 938
   * - 2: input device near weak inversion
     - 1734 / 699
     - 1512 / 636
     - 2001 / 767
   * - 3: complementary current reuse (not kept)
     - 1858 / 745
     - 1600 / 671
     - 2162 / 824
   * - Kept: 2 with the headroom and clamp repairs
     - 1747 / 704
     - 1523 / 641
     - 2013 / 771

1. The load XM4 and the cascode XM3 now take their gates through their own
   2 MOhm and 3.2 pF filters (R3 C4, R4 C5), about 20 kHz each, and switches
   short both resistors during reset as on the sink filter. A capacitor on
   the cascode bias alone had made the channel worse (3286 e- at tt),
   because the bias core's noise reaches the load and the cascode in step
   and the two paths partly cancel. Filtering both takes XM8 and XM9 off
   the list and brings the bias core's share from 0.31 to 0.14 mV.
2. The input device is a standard-Vt pfet_01v8 of W 1000 and L 0.5 (40
   fingers) in place of the low-Vt W 450 L 1.2. At 241 uA its gm goes from
   2.6 to 4.0 mS (gm/Id 17) with Cgg 2.1 pF. The sink and the load are
   referred to the input through that gm, so their shares fall too (the
   sink's from 0.68 to 0.49 mV). The low-Vt device at L 0.5 would have put
   the input DC at 1.70 V at ff_hot, so the standard threshold is used and
   the input sits at 0.62 to 1.05 V over the corners. The replica diode XM17 that sets the idle divider
   pairs' drains is now the same device type at the same current density.
3. The folding sink was made an AC-coupled NMOS input (W 200 L 1, then W 270
   L 2), its gate fed from the input through 10 pF and biased through R2.
   The coupled gm works as intended (the PMOS input's share fell from 0.65
   to 0.37 mV), but the kit's nfet_01v8 gives two to two and a half times
   the thermal noise of the pfet for the same gm, plus a 1/f term of its
   own, and R2's current noise lands on the input. The sink alone then gave
   0.86 mV, so this change was removed.

A per-device .noise of the kept design at tt gives 1.374 mV rms at `out`,
of which the CSA gives 0.956 mV. One millivolt is about 512 e- of
enc_fast_e.

.. list-table:: Largest CSA contributions at tt, mV rms at out
   :header-rows: 1

   * - Device
     - mV
   * - XM1 input
     - 0.647
   * - XM2 folding sink
     - 0.518
   * - XM20 cancel unit
     - 0.359
   * - XM19 divider unit
     - 0.205
   * - XM4 load
     - 0.193
   * - XM3 cascode
     - 0.092
   * - R3 load gate filter
     - 0.070

The feedback units cannot be cut by a larger resistor with fewer units. The
divider bias must cover the full-swing signal current, which is the swing
over R times N, so the current of one unit is set by the swing, Cf and
tau_f alone, and stays near 17 nA for any R and N that keep tau_f.

Reset clamp charge
------------------

The down clamp XM44 had its reset switch at its drain. Once reset fell the
drain node floated, and in use the clamp took signal charge from the input
until that node had charged up. The bench benches/blocks/csa_clamp.sp gives
two 200 fC charges in the solid-state range 20 us apart at ff_hot. It
carries each baseline to its peak along the slope of the tail before it,
and integrates the current through the clamp switch.

.. list-table:: csa_clamp at ff_hot
   :header-rows: 1

   * - Figure
     - Drain switch
     - Source switch
   * - First step, mV
     - 465.7
     - 479.9
   * - Second step, mV
     - 475.6
     - 482.1
   * - Second against first, %
     - 2.07
     - 0.46
   * - Charge through the clamp, fC
     - 4.97
     - 0.00

The reset switch now sits between the input and the source of XM44, so the
clamp is cut off from the input whenever reset is low. The 0.46% that
remains is the same when the first charge comes 27 us after reset, so it is
the CSA's gain at the lower starting level of the second charge, not the
clamp.

The first cut used a low-Vt NMOS switch alone. At ss_cold the woken channel
then failed (wake, event_error_pct -89.7%). The new input device puts the
input DC at 0.62 V there, and with its body at vdd XM44 had a threshold that
left it nearly off before the input had come down, so the input was still
high when reset fell. XM44 now sits in its own n-well tied to its source. A
PMOS (XM83) joins the switch for the powered-down input, which sits near
vdd, where the NMOS conducts poorly. The wake bench at ss_cold then gives
0.37% (baseline) and 0.04% (event step), against 0.43% and 0.16% without
XM83. The baseline figure was 0.05% or less with the earlier input device.

The lower input DC also slows the woken CSA in the solid-state range at
ss_cold. In power-down the input drifts to about 1.4 V, and during reset the
clamp must bring it down to 0.62 V instead of 0.96 V. The input reaches its
operating point about 4.5 us after en, and reset falls before the output
has recovered, so the output is still 0.39 V under its DC when ready rises
and recovers with tau_f afterwards. The 200 fC charge of wake_si then gives
a CSA step of 367 mV against 428 mV in the active channel, and
wake_si.tracking_pct reads 19.3% at ss_cold (12.2% before), 2.6% at tt
(2.1% before) and 0.05% at ff_hot. A stronger clamp (XM44 W 40, XM51 W 12)
gives 15.8% but raises the gas-range wake baseline at ss_cold from 0.37% to
0.72%, so it was not kept. That row stays open.

CSA power-down
--------------

The CSA has a bias_en input as its fifth port, driven by the channel's
bias_en net. While bias_en is low, XM80 and XM81 empty the sink and cascode
gate filters to vss and XM82 lifts the load gate filter to vdd, so no
filtered gate drifts down through its resistor after the bias stops. The
power bench reads 0.204 uA in power-down and 0.766 mW active at tt.

.. list-table:: CSA ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in
     - in
     - detector input
   * - out
     - out
     - CSA output to the filter
   * - reset
     - in
     - 1 closes every reset switch and the wake clamps
   * - range_q
     - in
     - 1 selects the solid-state range
   * - bias_en
     - in
     - 0 pulls the filtered bias gates to their off rails
   * - ib_csa
     - inout
     - bias current of the amplifier
   * - ib_fb
     - inout
     - bias current of the feedback divider
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
Reference strings and shaper loads
----------------------------------

A per-device noise summary at tt (`make noise-breakdown`) showed the
reference string as the largest noise source outside the amplifiers: the
resistor between vref_sh and vref_dec (RMID) gave 0.16 mV at `out`, and its
noise reaches both references in opposite sense whatever their
capacitors. Larger capacitors alone (0.8 pF to 2.5 pF, then 5 pF) moved the
channel's output noise only from 1716 to 1700 uV. The references now come
from two strings of 3 uA each, with 5 pF on each node (about 150 kOhm, so
they settle in under 1 us), and the bias block fell from 0.51 to 0.44 mV.
The shaper's mirror loads went from L 2 to L 8, which brings their gm to
about a third of the lvt pair's, and the shaper fell from 0.65 to 0.53 mV.
Together the channel went from 1716 to 1671 uV (enc_e 2248 to 2176 e- at
tt, noise). The shaper's smallest phase margin is 64 deg at tt and 74 deg
at ff_hot (stability).

A filter of 600 kOhm (two long triode devices) and 4 pF on the bias sinks'
gates was also tried. It took 54 uV off the output noise, but the slower
bias outputs broke the wake-up: wake at tt read a baseline error of 39.9%
and no event step. It was removed. The CSA filters its own bias lines
where they enter it instead.

Output baseline at ss_cold
--------------------------

The track-and-hold's follower sink (XMQ3) had 143 mV of Vds against a Vdsat
of 61 mV at ss_cold, with the output baseline at 138 mV (event, ss_cold),
and one mismatch sample took the baseline down to 61 mV. vref_sh went from
0.717 to 0.80 V, which raises the shaper's and the output's baseline by
80 mV. The output baseline is now 215 mV at ss_cold and the solid-state
range still reaches full scale there (inl_si 0.46% at ss_cold).

Power-down current, settled
---------------------------

With en low, the power bench read 0.96 uA at tt, still falling. The bias
outputs ib_* were left floating, and the PMOS mirror diodes that they feed
in every block drift towards their threshold, so each mirror conducts
again. Every ib_* is now pulled to vdd and the track-and-hold's filtered
sink gate to vss while bias_en is low, and the CSA pulls its own filtered
gates off. The bench reads the current 20 us after en falls and reports
its drift over the 10 us before. With every block in, the power bench reads 42 nA at tt
20 us after en falls (1 uA allowed), still falling by 37 nA over the 10 us
before. What still decays is the NMOS mirror diodes that the pulled-off
PMOS mirrors fed (the CSA's cancel_bias, the filter's nbias, the shaper's
pole-zero bias), which lose their charge in subthreshold. Pulling them too
needs a bias_en port on the filter and the shaper, which has not been
done.

Start-up reference
------------------

The start-up bench took its settled reference from a copy that still had
the kick device, so a kick that stayed on after start-up would have moved
the reference and the ratios alike, and iref_ratio read exactly 1 at every
corner. The reference now comes from a copy of the bias cell without
XMKICK, and the bench reports the kick device's current after start-up
(kick_na, 70 fA at tt, 3.4 pA at ff with high passives at 85 C).

Filter layout
-------------

The filter's core is drawn by a Magic script, layout/deconv.tcl, from the
kit's own device generators. `make layout` writes build/layout/deconv.gds
(about 891 um by 112 um), `make pex` extracts it and reruns the baseline
row at every corner, and `make layout-plot` draws doc/deconv_layout.png.
`signoff run signoff/deconv.toml` runs DRC, LVS, extraction and the
baseline row with the filter extracted and the other blocks as schematics.

Every device sits in one row above a channel of metal 3 tracks, one track
for each net. Each terminal drops to its track on metal 2 (metal 4 for
capacitor plates), so no two stubs share an x position. Gates leave on
the left of their cell and guard rings on the right. The device sizes are
in one table at the top of the script, and a second table gives the order
of the row, in which a name given k times is split into k equal units.
When the schematic's sizes change, you edit the first table. A device that
the row order leaves out is placed at the end of the row, and the script
stops if two stubs would come closer than their vias allow.

The input pair (units of W 6 with 2 fingers), the mirror loads, their
source resistors, the section inputs, the section tails and the section
mirrors are all placed ABBA, each unit in its own guard ring. A resistor
split into units is drawn as units in series, so RS3 and RS4 are each two
units of 11 um joined through their own channel track, and LVS merges them
back into one device. The section switches sit on either side of the
summing array, and the channel's tracks put a quiet control or bias net
between the high-impedance nets (sum, k1, lp1, k2, lp2).

The summing capacitors are 52 units of 4.3 um in a 13 by 4 map where every
unit of Cin, CK0, CK1 and CK2 has a twin mirrored through the centre,
except the odd CK1 and CK2 units, which share the middle column. A ring of
dummies, shorted and tied to vss, and a substrate ring surround it. Top
plates join on metal 4 buses above each row, and the bottom plates of each
net on metal 2 tracks below it, each track only as long as its last unit
in that row. CT1 (27 units in 3 rows) and CT2 (126 units in 7 rows) are
generator arrays whose bottom plates are joined by short metal 3 bridges.
The poly resistors are drawn as equal segments in series (RZ 2 x 11 um,
RS3 and RS4 4 x 5.5 um, RT1 20 x 25.5 um, RT2 50 x 24 um).

The ports are labelled on their tracks at the left end:

=========  ===========================================
Port       Signal
=========  ===========================================
in         CSA output, bottom plates of Cin
out        filter output
clamp      clamp control
bypass     bypass control (range_q in the channel)
ib_dec     bias current
vref_dec   reference of the summing OTA
vdd, vss   supplies
=========  ===========================================

Results of `signoff run signoff/deconv.toml`, with the schematic column
from the same baseline bench on the schematic before the section
capacitors were centred (CT1 33, CT2 147, RT1 L 516, RT2 L 1195):

===================================  ============================  =========
Check                                Extracted                     Schematic
===================================  ============================  =========
DRC (KLayout deck and Magic)         0 errors
LVS                                  62 devices and 8 ports match
Wiring capacitance                   2264 fF
Area                                 99,452 um2
Baseline residual, tt                0.35%                         0.27%
Baseline residual, ss_cold           0.59%                         0.81%
Baseline residual, ff_hot            0.46%                         0.47%
Gas gain (event, tt)                 4.81 mV/fC
===================================  ============================  =========

The row's limit is 2% of peak. Magic extracts 2.0 fF between the plates of
the kit's 4.3 um unit on its own, and the summing array's wiring adds about
0.5 fF, so every summing capacitor grows by about 6% and their ratios
hold (sum to in 64 fF, to out 31 fF, to k1 12 fF, to k2 23 fF).

The estimated wire loads in netlist/wireload.spice are all on nets between
blocks, so none was inside the filter and all stay. The filter's own
wiring comes from its extraction.

Section time constants after extraction
---------------------------------------

The drawn sections are slower than the schematic's, because lp1 and lp2
carry the plate capacitance of every CT unit, their own wiring (150 fF on
lp1 and 442 fF on lp2 at CT1 33 and CT2 147), and through the closed
switches the wiring of k1 and k2. The schematic is therefore drawn with
fewer CT units and slightly trimmed resistors, so that the extracted
netlist has the time constants that the schematic had before the layout.

T1 and T2 are read from the lowpass corners at lp1 and lp2 against out in
an AC run of the block testbench's circuit at tt, with the clamp open. The
baseline figures are residual_pct of the baseline bench with the filter
extracted (`signoff run signoff/deconv.toml`).

.. list-table::
   :header-rows: 1

   * - Netlist
     - T1 (us)
     - T2 (us)
     - Baseline tt
     - ss_cold
     - ff_hot
   * - Schematic, CT1 33, CT2 147, RT1 516, RT2 1195
     - 0.492
     - 4.499
     - 0.27
     - 0.81
     - 0.47
   * - Extracted, same sizes
     - 0.580
     - 5.147
     - 0.36
     - 0.77
     - 0.41
   * - Extracted, CT1 27, CT2 126
     - 0.498
     - 4.482
     - 0.35
     - 0.63
     - 0.44
   * - Extracted, CT1 27, CT2 126, RT1 510, RT2 1200
     - 0.493
     - 4.499
     - 0.35
     - 0.59
     - 0.46

The last row is the design. The same AC run with the ss and ff transistor
models (1.7 V -20 C and 1.9 V 85 C, nominal passives) puts the extracted T1
and T2 within 0.6% of the first row's at each corner. A CT unit moves T1 by about 3% and T2 by about 0.7%, so
the resistors take the last percent. With the summing array as drawn, the
schematic on its own now gives T1 0.42 us and T2 3.91 us in the block
testbench.

The extracted devices with every wiring capacitor removed give 0.32%
(baseline, tt), and the extraction with only the capacitors on sum removed
gives 0.35%, as the full extraction does, so the coupling to sum plays no
part in the 0.08% that remains at tt.

Section coupling in the first layout
------------------------------------

The first layout placed the section switches at the far end of each
section, so k1 and k2 ran side by side for about 400 um of the channel.
The extraction gave 82 fF from k1 to k2 and 57 fF from k1 to out, and the
gas gain fell from 4.75 to 4.59 mV/fC against a limit of 4.5 (event, tt),
with a baseline residual of 1.12% (tt). The switches now flank the summing
array and the tracks are ordered as above, which gives 2 fF from k1 to k2,
4.64 mV/fC and 0.96%.

Baseline under mismatch with the filter drawn
---------------------------------------------

With the first drawn filter (the summing amplifier and OTA-C mirrors of
the first schematic, CT1 33 and CT2 147), the worst of the 30 mismatch
samples of the baseline bench was 2.01% at tt against a limit of 2%, and
the nominal residual went from 0.55% on the schematic to 0.82%. Simulating
parts of that extraction (baseline, tt) gave 0.69% for the extracted
devices with no wiring, 0.73% for the schematic's devices with the
extracted wiring, and 1.33% for the wiring on lp1, lp2, k1 and k2 alone,
so the sections' own capacitance was the main cause.

With the present filter drawn and its section time constants centred as
above, `signoff sim signoff/laidecon.toml baseline --corner tt -j 2` gives
a worst of 1.33% (sample 14), a mean of 0.61% and a sigma of 0.28% over the
30 samples, with 0.35% nominal. The extracted netlist holds other devices
in another order than the schematic, so its samples need not be the same
draws as the schematic's, and the CSA's divider units still set most of
the spread.

Three layout changes of the first layout were kept. Trimming the summing
array's bottom-plate tracks to their last unit took k1 to vss from 95 to
36 fF and k2 to vss from 74 to 40 fF (0.96% to 0.82%, baseline, tt).
Bridges in place of a metal 3 sheet under CT2 took lp2 to vss from 485 to
425 fF. Two were tried and dropped: a channel pitch of 1.8 um lengthened
the stubs and gave 0.87%, and drawing RT1 and RT2 as 6 and 10 segments
rather than 20 and 50 left the residual at 0.82%.

Short CT arrays on the first LVS
--------------------------------

The first extraction found lp1 and lp2 shorted to vss. The kit's MIM array
generator runs both the top-plate straps and the bottom-plate via columns
to the edge of the array, and the metal 4 bus below the array joined both.
The script now keeps only the wide metal 4 groups, which hold the top
plates, and drops a strap from each of them to a bus 0.5 um below the
array.

Capacitor spacing in the summing array
--------------------------------------

With 0.7 um between the bottom plates, Magic reported 375 errors of capm.11
(capm to unrelated metal 3 at least 1.34 um), since a neighbour's bottom
plate is another net. The column gap is now 1.3 um.

Planted layout fault
--------------------

tests/faults/deconv_cin_via.patch leaves out the via2 under one Cin unit of
the summing array, so that unit's bottom plate floats. The faults check of
`signoff run signoff/deconv.toml` applies it to a copy, rebuilds the layout
and expects LVS to fail.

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

Bias interval and the woken CSA
-------------------------------

With the standard-Vt input device the woken CSA needs longer in reset at
ss_cold: the input drifts to about 1.4 V in power-down and the reset clamp
takes about 4.5 us to bring it to 0.62 V. With a bias interval of 60 clock
cycles, reset fell while the CSA output was still rising (0.75 V against
its 1.12 V operating point at ss_cold), and the output then recovered with
tau_f. After the filter's pg restore, wake_si still read a tracking error
of 5.4% at ss_cold. The bias interval is now 90 cycles, so reset is held
3 us longer. wake_si then reads 0.40% at ss_cold and 0.008% at tt, ready
comes 15.3 us after en (25 us allowed), and the gas-range wake baseline at
ss_cold falls from 0.72% to 0.50% (wake_si and wake, schematic filter).
The counter width follows the longest count. The wake, wake_si and power
benches put their events and power-down later by 3 us.

Second gas event on a tail
--------------------------

The linearity benches give the full-scale channel a second identical
charge, so that a gain change after the first event is judged. In the gas
range a second event 20 us after the first sat on its ion tail, with the
CSA output 67 mV under its DC and the filter output 58 mV above it, and its
held step was 1.4% larger at ff_hot (inl_gas 1.17%). That is pile-up rather
than isolated linearity, so the second gas event now comes 60 us after the
first, once the bench detector's tail is cut, and its step is 0.17% under
the first's (inl_gas 0.66% at ff_hot, filter extracted). Pile-up at event
rates is left to the long records.

Crossing corners
----------------

``make crossings`` (outside CI) runs the short benches at five crossings of
the supply, temperature and passive ranges, first at the nominal code 6 and
then at the code that the trim bench finds at each crossing, with the filter
drawn and extracted and no mismatch samples. Each cell gives the nominal
code's figure, then the trimmed one. The inl benches also ran at 1.7 V at
each crossing, and the worse of the two is given. The run was made on the
sources of commit 905aa90 (28 minutes of wall time and 121 minutes of CPU on
8 jobs).

.. list-table:: Crossings, nominal code / searched code
   :header-rows: 1

   * - Bench
     - ss 1.7 V -20 C
     - ff 1.7 V 85 C
     - ff 1.9 V -20 C
     - ss 1.7 V -20 C, R and C low
     - ff 1.9 V 85 C, R and C high
   * - searched code
     - 7
     - 5
     - 6
     - 15
     - 1
   * - event: gain, mV/fC (3.75 to 6.25)
     - 4.98 / 5.07
     - 4.78 / 4.74
     - 5.00 / 5.00
     - 3.93 / 6.03
     - 4.03 / 3.97
   * - event: gas peaking time, ns
     - 237 / 261
     - 261 / 261
     - 261 / 261
     - 178 / 261
     - 341 / 261
   * - event: drift, % of full scale (0.1)
     - 0.003 / 0.003
     - 0.022 / 0.020
     - 0.021 / 0.021
     - -0.003 / -0.004
     - 0.075 / 0.036
   * - baseline, % of peak (2)
     - 0.23 / 0.25
     - 0.25 / 0.24
     - 0.26 / 0.26
     - 0.26 / 0.39
     - 0.56 / 0.51
   * - pz: largest tail, % of peak (0.5)
     - 0.06 / 0.06
     - 0.12 / 0.11
     - 0.11 / 0.11
     - 0.06 / 0.10
     - 0.11 / 0.07
   * - inl_gas, % (1)
     - 0.60 / 0.16
     - 0.17 / 0.17
     - 0.37 / 0.37
     - 0.90 / 0.25
     - 0.08 / 0.12
   * - inl_si, % (1)
     - 0.77 / 0.21
     - 0.23 / 0.15
     - 0.26 / 0.26
     - 0.87 / 0.20
     - 0.47 / 0.24
   * - startup: iref_ratio (0.95 to 1.05)
     - 1.00 / 1.00
     - 1.00 / 1.00
     - 1.00 / 1.00
     - 1.00 / 1.00
     - 1.00 / 1.00
   * - stability: smallest margin, deg (45)
     - 58.4 / 57.8
     - 68.8 / 70.2
     - 60.2 / 60.2
     - 55.2 / 52.3
     - 64.0 / 70.1

Every figure holds at both codes. The earlier run of this table missed four
cases: the gain of 3.55 to 3.58 mV/fC with high passives at 85 C, which now
reads 4.03 at the nominal code and 3.97 at code 1, with the wider trim range
and the track-and-hold's new switch; inl_si of 1.39% at ff 1.7 V 85 C,
mended by the shaper's second stage; and inl_si of 2.12% and the woken
channel's tracking of 1.41% with low passives at ss 1.7 V -20 C, mended by
the CSA's headroom at the fourth corner. The wake benches did not run in
this table. With high passives at 85 C the filter still recovers from the
clamp's release during the drift window, so the drift reads 0.075% there at
the nominal code, the largest of any crossing.

Baseline mismatch, final
------------------------

With the CSA's divider units at W 1 L 8 and the filter drawn, extracted
and re-centred, `make mismatch` (300 samples at tt, run once outside CI)
gives a worst baseline residual of 1.32% of peak, a mean of 0.50% and a
sigma of 0.22% (2% allowed, 1.5% targeted for the worst of 30).

Sequencer gates in ngspice
--------------------------

The first wake run on the routed gate netlist raised ready 6 cycles early
(14.66 us after en against the counted 15.26 us), with reset still high.
With ngspice's default trtol of 7 one time step spanned a whole clock edge,
and the flops took the data that the same edge produced. Static timing of
the routed netlist gives 0.5 ns of hold margin at tt, so the logic itself is
sound. The decks that hold the gates set trtol to 1, and a standalone run of
the gates then gives the counted edges (bias_en at 1.25 us, reset low at
10.25 us, clamp low at 12.25 us, ready at 16.25 us).

The tighter step makes every clock edge expensive. A wake run at tt took
54 s of CPU with the RTL through d_cosim and 29 min with the gates and the
clock running to the end of the run. The wake benches now stop the clock
1.8 us after ready, as a system that needs it only while waking would. The
default flow built the clock tree from 11 clkbuf_8 cells for 17 flops.
CTS_BUF_LIST set to clkbuf_2 about halves the tree's estimated power at the
same slack.

Model fits
----------

The CSA's bias filters still move its output by about 2 mV some 30 us after
a wake, which spoiled the first fits of the CSA's charge step and tau_f.
The model bench now runs a charged and a quiet copy of the CSA side by side
and fits their difference. Three real poles can't match the shaper's pulse.
The fit keeps the plateau and the pole-zero exact and leaves about 5% rms
on the pulse, so the model's peak is 4 to 6% low and about 20 ns early. The
model row compares residuals in percent of each one's own peak, and the
model's guide lists what the model leaves out.

CSA operating point and range change
------------------------------------

The CSA output DC was set by an lvt diode under vdd (M14). Its drop falls
with temperature and with the fast corner while the load's Vdsat rises, so
at ff_hot the load M4 kept 75 mV over Vdsat in the typical sample and went
into triode in some mismatch samples, and at ss 1.7 V -20 C with low
passives the output sat 0.6 V under vdd, which left the cascode M3 too
little room at the bottom of a full-scale solid-state swing.

divider_ref is now a follower from the load's own gate (M14, pfet_01v8 on
its own well, in deep weak inversion, 0.24 uA of the 0.58 uA that M97
brings). The load's threshold cancels, so out sits the load's Vdsat plus
roughly 0.1 V (more when hot) under vdd at every corner. The feedback pair
that feeds in (M19 and M20, and M21 and M22 of pair 2) is now two strings of
two units each. A unit's mismatch is multiplied by N R1 (about 42 MOhm in
the gas range) at the output, so four mismatch draws instead of one halve
the spread of the output DC.

In the gas range the free plate of C2 is parked on park, a copy of
divider_ref filtered by R5 and C7, instead of vss. park sits within the
output's DC offset of out, so a range change moves a few femtocoulombs
through C2 instead of about 330 fC. Parked on divider_ref itself, C2
carried that node's noise into in and raised the ENC at tt from 1494 to
1559 e-. With the filter it reads 1473 e-.

The figures below come from ``signoff sim`` on this configuration
(``csa_margin``, ``csa_range``, ``noise`` and the channel benches), once each.

.. list-table:: CSA operating point, before and after
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - csa_out DC at ff_hot, 30 samples
     - 1.522 to 1.803 V, sigma 74 mV
     - 1.488 to 1.625 V, sigma 36 mV
   * - smallest margin at the settled DC, ff_hot, 30 samples
     - -57 mV (M4)
     - 105 mV
   * - smallest margin at the settled DC, ss_cold, 30 samples
     - not run
     - 89 mV
   * - M3 margin at the bottom of 200 fC on a 10% tail, ss_cold_rclow
     - -161 mV
     - 115 mV
   * - inl_si at ss_cold_rclow
     - 2.12% (events 3 us after the reset)
     - 0.63%
   * - ENC at tt (noise bench)
     - 1494 e-
     - 1473 e-

The margin bench reads the operating point with a DC input current that
pulls out down by the charge over the corner's own Cf, which is where the
output sits at the bottom of an event.

Reset and settling
------------------

The reset does not leave the output at its settled DC, and this can't be
mended by the reset alone. During reset all 50 feedback pairs feed in, so
the DC is set by the mismatch of the whole array, and once reset opens only
pair 1 feeds in and the DC is set by the mismatch of that one unit against
its sink, times N R1. The output then moves between the two with tau_f
(about 10 to 20 us). A reset that knew the settled DC would have to measure
the unit's offset current through the same 42 MOhm, which takes tau_f.

The settled DC now spreads with a sigma of 36 mV at ff_hot, and at the
settled DC every signal-path device keeps 50 mV over Vdsat in every sample.
The move barely reaches out, because
the shaper's pole-zero cancels a decay with tau_f. The event, baseline,
bypass, inl and pz benches start from the channel's operating point with
the reset already released (see "Decks from the operating point" below),
and print drift_pct, the change of out over the 2 us before the event.

The range-change block bench (csa_range) drives reset, clamp and range_q
as bench levels through kit inverters with the sequencer's RANGE (1 us),
CSA (2 us) and SETTLE (4 us) times, in both directions, and compares each
changed channel with one that stayed in the new range.

.. list-table:: Range change in csa_range, changed channel against a stayed one
   :header-rows: 1

   * - Corner
     - CSA output at ready against the stayed channel
     - Held 100 fC gas step, solid-state to gas
     - Tracking of 200 fC, gas to solid-state
   * - tt
     - +3.1 mV
     - -0.014%
     - 0.017% of full scale
   * - ss_cold
     - +9.6 mV
     - -0.062%
     - 0.087% of full scale
   * - ff_hot
     - -8.0 mV
     - +0.093%
     - 0.055% of full scale

The event bench's maximum time step is 5 ns. Runs at 2 ns and 5 ns agreed
within 0.01% on the gain, and the earlier 1 ns step read 1.1% lower at
ff_hot.

Solid-state linearity at ss_cold
--------------------------------

With out near the top, the standard-Vt pfet of the C2 switch (M30) had
little overdrive over the lower half of the solid-state swing at ss_cold,
and inl_si there rose from 0.61% to 1.30%. M30 is now low-Vt (W 8, L 0.35)
and M29 twice as wide, which brings it to 1.01%.

The rest is not mended. At ss_cold the solid-state pulse peaks at 242 ns
and the hold at 200 ns reads its rising edge, so a few nanoseconds of delay
that depend on the charge show up in the held value. The new CSA's output
falls about 8% slower over the first 20 ns of a 100 fC charge than the old
one at ss_cold (135 mV against 146 mV at 20 ns), with the same settled step.
Reverting the C2 switches, the composite feedback units or lowering the
output DC by 100 mV in a copy of the netlist each left that edge unchanged,
so its cause is still open. A peaking-time code that puts the ss_cold peak
near the hold time takes the rising edge out of the reading.
Peaking-time trim
-----------------

Every resistor of the shaper that sets a time constant (RS, R1 and R3), and
R2 with R3 so that the gain holds, is a base segment of 0.51 of its drawn
value and four binary segments of 0.07, 0.14, 0.28 and 0.56. A transmission
gate (nfet_01v8 and pfet_01v8, W 8 for RS and R1, W 4 for R2 and R3, L 0.15)
shorts each segment while its bit of tp_trim is 0, and two inverters of the
shaper's own drive each gate pair. The scale is 0.51 + 0.07 code, and code 7
(1.00) is the nominal one that every bench but the trim bench runs. Cd and
RPZ are never trimmed, so the zero stays at Rpz_eff Cd at every code, and
both stage gains are resistor ratios that the code leaves alone.

The `trim` bench bisects the 16 codes on the middle of the gas peaks at
-20 C and 85 C, at the corner's process, passives and supply, and then runs
the held gain, the baseline and the pole-zero tails at the chosen code. It
runs 4 or 5 codes (8 to 10 short decks, two at a time) and takes about
2 minutes at one corner on a loaded machine. These are its figures from
`signoff sim signoff/laidecon.toml trim` at the three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Peak at the corner (ns)
     - Peak at -20 C / 85 C (ns)
     - Gain (mV/fC)
     - Baseline (% of peak)
     - Pole-zero tail, 10 / 100 fC (% of peak)
   * - tt
     - 7
     - 257
     - 252 / 267
     - 4.92
     - 0.34
     - 0.025 / 0.046
   * - ss_cold
     - 3
     - 258
     - 258 / 269
     - 4.04
     - 0.46
     - -0.029 / -0.014
   * - ff_hot
     - 13
     - 267
     - 247 / 267
     - 5.51
     - 0.60
     - 0.255 / 0.085

The crossing ff_passives_high (ff, 1.9 V, 85 C, high passives) was run once
on the final shaper through the recipe of `make crossings`; the other four
crossings were not run. Its search chose code 1 (257 ns at -20 C, 271 ns at
85 C, baseline 0.53%, tails 0.145% and 0.061%), and the event, baseline,
pz, inl_gas, inl_si, startup and stability benches then ran at that code
from the crossing's own configuration (gas peak 265 ns, inl_gas 0.43%,
inl_si 0.42%, smallest phase margin 68.7 deg). The peak is in place, but the
held gain is 3.58 mV/fC, under the 3.75 of the function row. The shaper's
gain is a resistor ratio, so the trim can't move it. The loss comes from the
CSA's feedback capacitor (MIM high) and from the filter's time constants,
which grow with its capacitors and with the resistors of its bias. Before
the trim that crossing gave 3.55 mV/fC at a 355 ns peak. It needs a gain
trim or a change in the CSA or the filter.

Trim range
----------

The first range was 0.64 to 1.54 with code 6 nominal. At ss_cold code 0
still peaked at 272 ns. The peak moves only about 150 ns per unit of scale at
tt, because the CSA, the filter and the shaper's amplifiers set about 110 ns
of it that no resistor moves, so the kit's spread of R C needs a wider
range. The range is now 0.51 to 1.56, and ss_cold takes code 3 and ff_hot
code 13.

Trim search target
------------------

The first search took the code whose peak at the corner's own temperature
was nearest 260 ns. At ff_hot it chose code 12 of the first range, which
peaked at 261 ns at 85 C and 240 ns at -20 C. The two ends of temperature
are 15 ns apart at tt and 20 ns at ff_hot, because the filter's and the
CSA's time constants drift with the resistors of the bias as well as the
shaper's own. The search now centres the middle of the two ends on 260 ns,
so a code holds at both.

Switch placement
----------------

In the first segmented shaper the base of R1 and R3 sat at the virtual
ground and the largest segment at the amplifier's output. Its gate, the one
closed at the nominal code 7, then carried the output's swing, and its on
resistance moved with the signal. inl_si read 1.007% at ss_cold (0.61%
before the trim, `signoff sim` with the solid-state hold at 200 ns on the
rising edge of a 237 ns peak). Every chain now starts at the virtual ground
with the largest segment, so a closed gate sits where the signal is small,
and the base segment takes the swing. inl_si at ss_cold is 0.57% again.

Split resistors and gain
------------------------

The kit's res_high_po model puts half of the poly's capacitance to the
substrate at each end of a device. A single long resistor between a virtual
ground and an amplifier output hides it, and a resistor in segments puts it
on its inner nodes, which raises the gain at the top of the band. At the
nominal code the event bench at tt gives 4.92 mV/fC against 4.82 before the
trim, and its gas peak at 257 ns against 264 (the fast charge's stays at
204 ns). Code 8 would peak near 267 ns. Both function rows hold, so code 7
was kept, the code that the trim search also picks at tt. The same
capacitance in R1's feedback brings the smallest phase margin to the
shaper's first stage, 58.7 deg at tt against 64.0 before.

Shaper noise
------------

At ff_hot the shaper gave 626 uV rms at out (`make noise-breakdown
CORNER=ff_hot` before the trim), led by R2, R1, the first amplifier's mirror
load and pair, and the pole-zero mirrors. These changes were tried on the
trimmed shaper, whose segments then ran the other way round (see Switch
placement), with the noise bench at ff_hot, the event bench at tt and
inl_gas at ss_cold:

.. list-table::
   :header-rows: 1

   * - Change
     - Shaper at out, ff_hot (uV rms)
     - enc_e at ff_hot
     - Gas peak at tt (ns)
     - inl_gas at ss_cold (%)
   * - none (trimmed shaper, code 7, as built)
     - 626 (before the trim)
     - 1755
     - 257
     - 0.50
   * - R2 and R3 a third with C3 three units, R1 1.5 times with C1 two units
     - 537
     - 1677
     - not run
     - not run
   * - the same, and the pole-zero mirrors at half current
     - not run
     - 1665
     - 256 (code 7)
     - 1.11 (pole-zero mirrors at full current)
   * - the same, and the first amplifier's tail 12 uA taken from the output source (18 uA), its loads W 4
     - not run
     - 1695
     - 249 (code 7)
     - not run
   * - the third row with code 8 nominal and R2 6.6% longer
     - 502
     - 1637
     - 264
     - 1.11
   * - R2 and R3 a third with C3 three units only, code 8
     - not run
     - not run
     - 264
     - 1.07

The second row moves a factor 1.5 of gain from the second stage to the
first and scales the second stage's impedance down by 3 at the same R3 C3.
The third also halves the current of the pole-zero divider and its replica.
The fourth made the first amplifier faster, which shortened the peak and
widened the band for the CSA's noise, so enc_e rose. The fifth, with the
peak and the gain set back (4.85 mV/fC at tt), gave enc_e 1408, 1162 and
1637 e- at tt, ss_cold and ff_hot, but inl_gas read 1.11% at ss_cold against
the limit of 1. The last row shows that the second stage's lower impedance
alone costs the linearity. Its 100 fC step is 10% larger than the others,
so the held value at 260 ns grows with the charge where the pulse still
rises at ss_cold (329 ns peak at the nominal code).

The shaper stays the trimmed design of the first row. Its noise is about 1%
above that before the trim and above the 400 uV aimed at. A lower shaper
noise needs the second stage's impedance down with an output stage that
stays linear at ss_cold, or more current in the two amplifiers' pairs and
loads than the power row allows.

.. list-table:: Noise bench at the nominal code, before the trim and with it
   :header-rows: 1

   * - Corner
     - enc_e before
     - enc_e with the trim
     - enc_fast_e before
     - enc_fast_e with the trim
   * - tt
     - 1494
     - 1513
     - 601
     - 606
   * - ss_cold
     - 1285
     - 1298
     - 540
     - 544
   * - ff_hot
     - 1731
     - 1755
     - 660
     - 672

The trim's segments raise the gain at the top of the band (see Split
resistors and gain), so the output noise rises about 1% more than the peak.
Sequencer in Icarus
-------------------

The wake, wake_si and power benches held the sequencer's routed gates as
kit transistors, and with trtol at 1 their 10 MHz edges set the time step of
the whole channel: 25 to 27 min for wake and wake_si at one corner and 23 min
for power, most of CI's 29 to 34 min. The wake, wake_si and range benches now
run the routed gate-level Verilog (build/flow/results/sky130hd/sequencer/base/6_final.v)
in Icarus through ngspice's d_cosim, with the kit's functional cell models at
a unit delay, as the flow's gate check does. The channel stays on
transistors. Each of these benches is a command bench (benches/cosim.tcl)
that compiles the gates with benches/include/sequencer_cosim.v into the run
folder, writes its decks from the templates in benches/ with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs ngspice and then the bench's
measurement. benches/include/cosim_channel.spice holds the channel around
laidecon_core: adc_bridge inputs at half the supply, the d_cosim instance,
dac_bridge outputs and the same five control_buffer instances as
laidecon, which stays the product's view with the gate netlist.

The power bench runs the channel with the sequencer in Icarus for the
analog current, then the routed gates alone as kit transistors
(benches/power_gates.sp) with the same clk, en and range and the five
control buffers as their load, on a supply of their own. It adds the two
currents in the same windows as before, and it fails when ready rises more
than 20 ns apart in the two runs.

.. list-table:: Wall time of one bench at one corner, s
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - wake
     - 31
     - 38
     - 35
   * - wake_si
     - 29
     - 33
     - 30
   * - range (two decks)
     - 83
     - 73
     - 73
   * - power (tt and tt at 85 C side by side)
     - 227
     - not run
     - not run

These come from `signoff sim signoff/laidecon.toml BENCH --corner CORNER`
with one ngspice run for each corner, two at a time on a machine shared with
other work. The power bench's runs take 15 s for the channel and about 165 s
for the gates alone.

.. list-table:: Figures with the gates in Icarus against the gates as transistors (commit 578f915)
   :header-rows: 1

   * - Figure
     - Corner
     - Gates as transistors
     - Gates in Icarus
   * - wake.ready_us
     - every corner
     - 15.26
     - 15.26
   * - wake.baseline_pct
     - tt / ss_cold / ff_hot
     - 0.0181 / 0.5374 / 0.0205
     - 0.0158 / 0.5890 / 0.0206
   * - wake.event_error_pct
     - tt / ss_cold / ff_hot
     - 0.0010 / -0.0692 / 0.0400
     - 0.0004 / -0.0879 / 0.0400
   * - wake_si.tracking_pct
     - tt / ss_cold / ff_hot
     - 0.0091 / 0.3072 / 0.0266
     - 0.0073 / 0.3482 / 0.0261
   * - power.active_mw
     - tt
     - 0.7886
     - 0.7881
   * - power.pd_ua
     - tt / tt at 85 C
     - 0.04446 / 0.08274
     - 0.04447 / 0.08281

The ready times agree to the cycle. The gates in Icarus switch the control
buffers from a bridge with a 1 ns ramp, and the analog steps are no longer
cut at every gate edge. The largest change is at ss_cold, where the wake
baseline reads 0.05 points and the tracking 0.04 points of full scale
higher, about 0.2 mV at the output. With the time step held at 2 ns the same
runs give 0.5805% and 0.3433%, and with 0.2 ns bridge edges 0.5808% and
0.3395%, while the full-scale step itself moves by 0.3%. The remaining
0.2 mV is at the level of the simulator's tolerance (reltol 1e-3 on an
output near 0.2 V at ss_cold), and every figure stays far inside its row.

`make typ` and `make corners` run one signoff sim for each corner, side by
side, and one more for the benches with mismatch samples at tt (the
baseline's 30 samples), with JOBS ngspice runs in all (the machine's cores
by default). Each prints its rows as it did before, then the summary of
missed rows. These runs were made on the shared machine with two jobs:

.. list-table:: Wall time of the row summaries
   :header-rows: 1

   * - Run
     - Jobs
     - Wall time, s
   * - `make corners MODE=si` (event, bypass, inl_si, wake_si, range at three corners)
     - 2
     - 310
   * - every bench of `make typ` but baseline at tt, one signoff sim
     - 1
     - 724
   * - baseline at tt with 2 samples (3 runs)
     - 1
     - 18

In the 724 s at one job the power bench's two runs (tt and tt at 85 C) take
about 230 s each, and every other bench 13 to 97 s. With 8 jobs, 6 for the
benches and 2 for the samples, the power runs bound `make typ` at about
4.5 min, and `make corners` takes about as long as its slowest corner's
longest bench (range, about 100 s). Neither was run with 8 jobs here.

Range change
------------

The range bench wakes the channel in one range, changes range at 18 us, and
compares it with a channel that stayed in the new range (laidecon_core with
bench controls) once ready rises again. Going to the gas range a 100 fC gas
event comes 0.3 us after ready and both channels hold 260 ns after it
(gas_error_pct, the held step against the reference's). Going to the
solid-state range a 200 fC fast charge comes 0.3 us after ready
(si_tracking_pct, the largest difference from ready to 20 us after the
charge, in percent of the reference's peak). The measurement fails when the
event does not come 0.25 to 0.35 us after ready.

.. list-table:: Range change with the CSA as it stands (range bench)
   :header-rows: 1

   * - Corner
     - ready after the change, us
     - gas_error_pct
     - si_tracking_pct
   * - tt
     - 7.26
     - 0.049
     - 0.364
   * - ss_cold
     - 7.26
     - 0.135
     - 2.321
   * - ff_hot
     - 7.26
     - -34.29
     - 0.084

The rows range_to_gas (within 2%) and range_to_si (at most 1% of full
scale) miss at ff_hot and ss_cold. Going to the gas range, C2's free plate
moves from out to vss and pulls charge from the input, and the 10 cycles of
reset in the RANGE state do not clear it. The counts are unchanged here, and
the fix belongs to the CSA.

Traps met with d_cosim and the parallel runs
--------------------------------------------

- ngspice waits for ever when d_cosim can't open its image. A first deck with
  a missing .vvp printed "Unable to open input file" and then hung with no
  CPU use. The benches now compile the image first, check it before ngspice
  starts, and run ngspice under a time limit of 20 min (signoff's own is
  30 min). A failed compile leaves no old image behind.
- d_cosim gives every output 0 at the operating point, whatever the output
  bridge's out_undef, so reset and clamp read low there and rise to their
  power-down level 2.5 ns into the run (a standalone run of the gates with
  bridges). They are high well before bias_en rises at 1.25 us, and the
  wake figures above agree with the gate-level runs.
- Any A device makes ngspice set trtol to 1 ("Reducing trtol to 1 for xspice
  'A' devices"), whatever the deck's options say. The channel still runs in
  about 30 s with it, so the benches keep it.
- The gates alone as transistors took 25 s per microsecond of clock at
  trtol 1 (a first power run was stopped after 11 min) and 8 s at the
  default of 7. In the whole channel at 7 the flops had taken the data of
  their own clock edge (Sequencer gates in ngspice, above). The gates alone
  at 7 raise ready at 16.251 us against 16.254 us in Icarus, and the power
  bench checks that agreement on every run. Their active current reads about 4% lower than at trtol 1, which
  is 0.2 uW of the 0.79 mW.
- signoff sim runs a bench's extra conditions side by side, so the power
  bench at tt (tt and tt at 85 C) takes two cores.
- Tcl's `string is double` takes "nan", so the proc that reads a printed
  figure matches a decimal number instead. A failed meas prints
  "Error: measure ... out of interval", and an echo of its value prints
  nothing, so both are caught.
- One signoff sim over several corners judges a row with its own corners
  (function_typical at tt) at every corner given and prints only the worst,
  so `make typ` and `make corners` run one signoff sim for each corner, side
  by side, with the jobs shared out among them (tools/sim_rows.tcl).
- signoff sim starts its runs in the order of the rows and holds one of its
  -j cores for each run and for each post, so in one signoff sim at tt the
  30 baseline samples would come ahead of the power bench's two long runs.
  The benches with samples at a corner get a signoff sim of their own, with
  a quarter of the jobs.

Trim range at ss_cold_rclow
---------------------------

The first trim ran from 0.51 to 1.56 of the shaper's time constants, code 7
nominal. With the fourth corner in CI (the CI run of a9748dd), the trim
bench at ss_cold_rclow took the top code and still read 239 ns at -20 C and
256 ns at 85 C, so trim_peak missed its 240 ns by 1 ns. Low passives make
every R C short there, and the CSA and the filter are fastest at the same
time. The segments are now 0.08, 0.16, 0.32 and 0.64 over a base of 0.52, so
the code runs from 0.52 to 1.72 with code 6 nominal (bits 1 and 2 set). Each
segment is drawn 0.97 um shorter than its share, for the resistor's heads,
as before. The trim bench at ss_cold_rclow then took code 14 and read 251 ns
at -20 C and 267 ns at 85 C, with 5.96 mV/fC, a baseline of 0.38% and a
pole-zero tail of -0.07% (`signoff sim signoff/laidecon.toml trim --corner
ss_cold_rclow`). The nominal resistances are unchanged, and the model bench
at tt moved its parameters by 0.41% at most, with residual_error_pct 0.233.

CI time with the fourth corner
------------------------------

With the sequencer in d_cosim, CI on a clean clone took 1077 s of wall time
and 122 min of CPU (CI run of a9748dd), then 1238 s and 141 min with the
wider trim range (CI run of a5d418b), on 8 cores. The wall time meets the
20-minute target. The CPU time misses the 90-minute target, mostly because
the event, baseline and inl benches now wait 20 us after reset release and
the 30-sample rows (baseline at tt, function_mismatch and csa_dc_margin at
ff_hot and ss_cold) run 150 of those longer decks. On a 2-core machine the
same CPU time comes to about 71 minutes of wall time, inside CI's limit.

Decks from the operating point
------------------------------

The event, baseline, bypass, inl_gas, inl_si and pz decks used to release
the reset at 1 us and wait 20 us for the CSA's DC to settle with tau_f. They
now hold the reset low from t = 0, so the operating point is the settled
channel itself. The clamp stays closed through the operating point and
opens at 1 us, because the filter's summing node has no DC path while it is
open. With both low from t = 0 the operating point had put deconv_out at
0.13 V instead of 0.70 V at ff_hot, and the gain then read 5.46 against
4.81 mV/fC with zero drift.

The first cut fired the events at 3 us. The filter rings for about 1.3 mV
after the clamp opens and recovers with about 0.3 to 0.4 us at ff_hot, so
the 2 us drift window that starts at the release read -0.26% at ff_hot and
-0.33% at ss_cold_rclow, against 0.1%. The events now come at 5 us. Each
post script fails the run when ngspice fell back to a transient operating
point ("Transient op started" in its log) or when the log holds no initial
transient solution, and the Tcl-driven benches fail on the same line.

The table compares each deck before and after at ff_hot, without mismatch
samples (``signoff sim signoff/laidecon.toml BENCH --corner ff_hot
--samples 0``). CPU is ngspice's own user time.

.. list-table:: Old and new decks at ff_hot
   :header-rows: 1

   * - Bench
     - Figure
     - 20 us after reset
     - From the operating point
     - CPU, s (old, new)
   * - event
     - gain_mv_fc, si_gain_mv_fc
     - 4.8389, 3.5296
     - 4.8400, 3.5296
     - 25.6, 13.4
   * - event
     - drift_pct
     - -0.0003
     - 0.0150
     -
   * - baseline
     - residual_pct
     - 0.3236
     - 0.3429
     - 14.8, 9.5
   * - bypass
     - residual_pct
     - 6.144
     - 6.146
     - 15.2, 11.7
   * - inl_gas
     - inl_pct
     - 0.2706
     - 0.2741
     - 156.1, 142.0
   * - inl_si
     - inl_pct
     - 0.1640
     - 0.1652
     - 106.2, 71.9
   * - pz
     - tail_pct at 10, 50, 100 fC
     - 0.115, 0.102, 0.099
     - 0.122, 0.104, 0.100
     - 35.3, 37.4

At ff_hot the gas channel still creeps by about 75 uV over the drift window,
seven times inside the drift row. inl_gas saves little, because its second
charge still comes 60 us after the first. The pz bench's three decay times
now agree within 1.5% (8.48, 8.38 and 8.36 us), where the old start on a
moving CSA DC gave 5.0, 7.6 and 7.9 us. At ss_cold_rclow the event's gain
reads 4.1375 against 4.1552 from the old deck, because the old deck's CSA
had settled for two tau_f only. The trim bench's decks hold the reset low
from t = 0 in the same way and open the clamp at 1 us, 3 us before their
event, because they measure the peak time and the baseline 1 to 10 us
after the peak rather than a drift.

Floating up-clamp node
----------------------

With the reset low, the node between the up clamp XM46 and its reset switch
XM54 had no DC path. The operating point put it at 1.24 V by leakage, and
20 us after a reset it still held 0.62 V. A minimum NMOS (XM98) now holds
it at vss while the reset is low, so XM46 sits at a Vgs of 0 in use. The
event bench at ss_cold_rclow read 4.1374 mV/fC with it against 4.1375
without (``signoff sim signoff/laidecon.toml event --corner ss_cold_rclow
--samples 0``), so the node had not reached out, and the state after a reset
and the operating point are now the same.

Track-and-hold switch over the swing
------------------------------------

At ss 1.7 V -20 C the hold capacitor lagged shaper_out at the hold by
0.35 mV at 20 fC, 12.9 mV at 100 fC and 17 mV at 200 fC, so inl_si read
1.19% at ss_cold and 1.37% at ss_cold_rclow, and inl_gas 1.32% at
ss_cold_rclow. As shaper_out crossed about 0.95 to 1.15 V, the NMOS switch
XMSN ran out of overdrive, and the PMOS XMSP (W 2, L 0.35) was too weak to
take over. XMSP is now W 8, driven from a phase made inside the cell, and a
half-size dummy on the hold capacitor's side cancels each switch's charge.
A chain of local inverters opens XMSN, then XMSP, and closes the dummies
after both, so no dummy takes charge while a switch still conducts. The
hold port now drives one inverter only, so the hold edge no longer depends
on how many channels share a driver.

The block bench (``signoff sim signoff/laidecon.toml trackhold --corner C``)
drives 15 track-and-holds from a 1 kOhm source with pulses shaped like the
solid-state pulse at ss_cold (starting 40 ns after the event, peaking at
250 ns, hold at 200 ns) on baselines of 0.3, 0.6 and 0.9 V, and DC levels up
to 1.5 V. It prints the lag at the hold, the residual of the held error
against amplitude, the pedestal on ch at five levels and its bend (the worst
best-fit residual over three neighbouring levels), and the droop over the
200 ns after the hold.

.. list-table:: Track-and-hold block bench, new switch (old switch)
   :header-rows: 1

   * - Corner
     - Worst lag, mV
     - Held error residual, % of 500 mV
     - Pedestal span, mV
     - Pedestal bend, mV
     - Droop, mV per 200 ns
   * - tt
     - 4.5 (11.3)
     - 0.066 (0.507)
     - 2.71 (4.36)
     - 0.24 (0.31)
     - 0.001
   * - ss_cold
     - 6.2 (18.6)
     - 0.175 (0.545)
     - 1.69 (3.79)
     - 0.43 (0.14)
     - -0.001
   * - ss_cold_rclow
     - 4.8 (13.4)
     - 0.168 (0.366)
     - 2.17 (4.86)
     - 0.55 (0.18)
     - 0.002
   * - ff_hot
     - 3.3 (8.0)
     - 0.021 (0.232)
     - 3.77 (6.29)
     - 0.34 (0.28)
     - 0.008
   * - ff_hot at 1.7 V
     - 3.8
     - 0.061
     - 3.87
     - 0.30
     - -0.012

The bend stays under 0.55 mV, 0.11% of 500 mV. Most of the span is a
straight slope, a gain term that the INL fit removes. The dummies
under-cancel at the top of the swing, because from a 1 kOhm source a
switch's charge splits about 70:30 towards ch rather than evenly.

With this switch alone, inl_si read 0.53% at ss_cold and 0.75% at
ss_cold_rclow, and inl_gas 0.82% at ss_cold_rclow, with the gas gain at
ss_cold 4.26 against 4.15 mV/fC. An ideal 50 Ohm switch in a copy of the
deck gave inl_si 0.60% and inl_gas 0.94% at ss_cold_rclow, so the rest
there comes from the shaper, and the real switch's small lag partly offsets
the shaper's expansion in the gas range.

These tries failed:

- A block pulse with a 120 ns time constant from the event gave 0.17% for
  the old switch, against 1.19% in the channel. A probed channel run showed
  shaper_out starting about 40 ns late and peaking at 252 ns, and the
  bench's pulse now has that shape.
- With the switches driven from the shared hold net and the dummies on
  hold and holdb, W 8 and 32 gave a 22.6 mV change over the hold at 1.5 V,
  and W 4 and 16 a pedestal of -3.1 mV there, because the hold edge slowed
  with the load on one inverter. The local phase mended it.
- For XMSP at W 16 the pedestal at 1.5 V read 16.7 mV with a minimum dummy,
  5.2 mV with a half-size one and -6.6 mV with a full-size one.
- Wider pairs (W 8 and 16, W 8 and 12, NMOS at 12 to 16) tracked no better
  over the swing and bent the pedestal by up to 1 mV within 0.6 V.

Shaper's second stage at 1.7 V and 85 C
---------------------------------------

At ff 1.7 V 85 C inl_si read 1.62%, with held steps of 158.8, 154.7, 148.3
and 132.4 mV, and the 200 fC shaper output peaked at 1.469 V. XMB5 never ran
short of current there (32 down to 20 uA). The second stage's input pair
(low-Vt, weak inversion, 4 uA a side) was driven out of its linear range:
its input moved by -95 mV on a 200 fC pulse, -50 mV at ss_cold. A second
stage four times stronger, power aside, gave 0.19% of peak nonlinearity
there, and the same change to the first stage 0.91%, so the second stage
was the cause.

The pair's sources now sit on two res_high_po degeneration resistors (RD1
and RD2, L 12, gm R near 2). The Miller capacitor CC2 is a third of its two
units to follow the lower gm, XMB5 is W 20 L 1 so that it loads o2 a quarter
as much and the stage keeps its margin, and the nulling resistor RZ2 is L 20.
The supply current is unchanged. A first cut also made R2 7% longer, which
cost the gain at ss_cold_rclow (3.66 mV/fC against 3.75) and left inl_gas
there at 1.065%, so R2 is back at its length.

.. list-table:: Rows with both changes, R2 at its length (``signoff sim ... --samples 0``)
   :header-rows: 1

   * - Row
     - ss_cold_rclow
     - ff_hot
     - ff_hot at 1.7 V
   * - inl_si, %
     - 0.87
     - 0.37
     - 0.59
   * - inl_gas, %
     - 0.90
     - 0.24
     - 0.28
   * - event gain, mV/fC
     - 3.93
     - 4.81
     -
   * - stability, smallest margin, deg
     - 55.2
     - 62.2
     -

With R2 7% longer inl_si read 0.66% at ss_cold_rclow and inl_gas 1.065%,
so the rows at ss_cold_rclow trade against each other through the gain.
Degeneration of L 6 and L 8 gave 0.90 and 0.89% for inl_si there, 0.92
and 0.91% for inl_gas, and 0.66 and 0.63% for inl_si at ff 1.7 V, no
better. The shaper's own peak per fC still grows by about 3% from 50 to
150 fC at ss_cold. That growth comes from upstream: at 40 ns deconv_out for
200 fC runs 56 mV ahead of ten times the 20 fC case, while the settled steps
agree within 0.5%, and the early area adds about 18 mV at the shaper's
peak. Both linearity rows now hold at every corner, but at ss_cold_rclow
with about 0.1 points of margin rather than the 0.6% aimed at.

These tries failed:

- A 32 uA stage-2 tail with nothing else scaled collapsed the DC point
  (shaper_out at 0.012 V), because the L 8 mirror at 16 uA pulls o2 high.
- Degeneration with CC2 at a third and the old XMB5 gave 0.62% at ff 1.7 V,
  but the second stage's margin fell to 42.0 deg at ss_cold_rclow, and
  RZ2 at L 20 only moved it to 42.8 deg. The o2 pole at XMB5's gate set
  it, so XMB5 is smaller.
- Stronger degeneration (L 24) with CC2 at a quarter or a third, or L 12
  with CC2 at half, gave 0.33, 0.49 and 0.61% of peak nonlinearity at
  ff 1.7 V. The linearity follows the second stage's bandwidth.
- 4 uA taken from XMS2 into the stage-2 tail left ss_cold_rclow at 0.79%
  and raised the output DC by 20 mV at ff. Doubling XMS2 changed nothing at
  ss_cold (0.53%), so XMB5's falling current is not the expansion's cause.
- A lower output DC has no room: the follower drops about 0.55 V, and an
  output baseline of 138 mV was already found too close to its sink's
  Vdsat (see "Output baseline at ss_cold"), so vref_sh stays at 0.80 V.

Noise cost of the degenerated second stage
------------------------------------------

The degeneration resistors of the shaper's second stage add their own
thermal noise and lower the stage's transconductance, so its input noise
grows. enc_e reads 1618 e- at tt, 1379 at ss_cold, 1927 at ff_hot and 1507
at ss_cold_rclow (CI run of 7d5d6ed), against 1491, 1269, 1756 and 1406
before (CI run of a5d418b), 7 to 10% higher. enc_fast_e reads 645 e- at tt
against 597. The enc row was already out of reach, with the CSA's input
device and folding sink alone above 1200 e- at ff_hot, so the trade keeps
inl_si met at ff 1.7 V 85 C at the cost of a row that no design within the
power budget meets. In the noise breakdown at tt (``make noise-breakdown
CORNER=tt`` on a122424) the shaper gives 721 uV rms at out against 526 before,
889 e- of enc_e against 680. The second stage's NMOS mirror XMB4 and XMB3
gives 311 and 252 uV of it and the degeneration resistors 142 uV each,
because the mirror's noise current is now referred to the input through the
pair's lower transconductance. Degenerating the mirror's sources as well
would cut that share, and was not tried. A weaker degeneration (L 6) was
tried for linearity only (see "Shaper's second stage at 1.7 V and 85 C"),
and its noise was not run.

CI time after the decks moved to the operating point
----------------------------------------------------

CI on a clean clone of 7d5d6ed took 1183 s of wall time and 117 min of CPU
(114 min 49 s user) on 8 cores, against 1238 s and 141 min for a5d418b. It
meets the 20-minute wall-time target and still misses the 90-minute CPU
target. The table gives each bench's share, read from its run folders'
times (wall time of runs that each hold one core, so close to their CPU
time).

.. list-table:: CPU by bench in the CI run of 7d5d6ed
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - event
     - 64
     - 14.7
   * - inl_gas
     - 5
     - 14.4
   * - csa_margin
     - 64
     - 12.2
   * - range
     - 4
     - 11.2
   * - power
     - 2
     - 9.4
   * - csa_range
     - 4
     - 7.9
   * - trim
     - 4
     - 7.8
   * - inl_si
     - 5
     - 6.5
   * - model
     - 4
     - 6.1
   * - baseline
     - 34
     - 5.0
   * - wake_si, wake, pz, noise, stability
     - 20
     - 15.9
   * - flow, bypass, sequencer, startup
     - 10
     - 2.6

The mismatch samples of event and csa_margin (60 each at ff_hot and
ss_cold) take 27 minutes together. About 3 s of each run is the kit's model
library being read and the operating point, so the samples cost about as
much as their decks' transients. inl_gas still holds its second
full-scale charge 60 us after the first, and the power bench's run of the
sequencer's gates as transistors takes about 270 s of it. The gates' run
keeps its 10 ns step: a 50 ns step moved ready from 16.25 to 9.85 us, and
reltol 0.01 moved it and saved nothing.

Hold kick on the shaper output
------------------------------

When the track-and-hold opens its switches, the part of their channel charge
that goes to the source side kicks shaper_out by +3.7 mV in the gas range
and +7.4 mV in the solid-state range at tt, with about 30 ns of ringing
(event bench of the CI run of 7d5d6ed). The held value on ch is not
affected, but the event bench's shaper peak times then read the kick
whenever the hold comes before the peak: 261 ns at tt, against 249 ns on the
trim bench's tracking channel at the nominal code. The degenerated second
stage made the shaper about 5% faster, so at tt the trim bench now picks
code 7 (260 ns), and the nominal code 6 holds 11 ns after the peak. The event bench no longer reports peak times, and the trim
bench reports the nominal code's peak on its tracking channel
(nominal_peak_ns) for the datasheet.

The CI run of 62df765 took 1210 s of wall time and 118 min of CPU, 10 s over
the 20-minute target. CI now runs ``make test`` beside the sign-off instead
of before it. Building the flow and the filter's layout side by side with
``make -j2`` failed at once: the jobserver reached the stock OpenROAD
makefile inside flow/run.sh, which stopped on a missing floorplan rule, so
CI builds one target at a time.
The CI run of c301d2e, with the tests beside the sign-off, took 1058 s of
wall time and 109 min of CPU, so the wall-time target holds and the CPU
target of 90 minutes is still missed.
The CI run of c6f971c, in a fresh temporary folder, took 1127 s of wall time
and 119 min of CPU. The same benches thus take 109 to 119 min of CPU from
one run to the next on this machine, with the CPU target missed in each.

Trim gates off the virtual ground
---------------------------------

Over 21 gas charges at ss_cold_rclow, inl_gas read 1.43% of full scale
(``signoff sim`` of the inl_gas bench on 7de8b81), against 0.90% from five
charges. The held step per 5 fC rose from 18.2 to 21.6 mV at mid-range and
fell again, and the shaper peaked 80 ns before the hold, so its falling edge
doubled the error.

The shaper alone, driven by a scaled copy of a small event's deconv_out,
gave the same curve, with st1 and both virtual grounds linear within 0.1%.
At code 6 the gate that shorts R3's 0.08 segment sat next to the base
segment, and its node rose from 0.74 V to 1.03 V on a 100 fC event. At ss,
1.7 V and -20 C a standard transmission gate of W 4 goes from 1.6 kOhm at
0.75 V to 56 kOhm at 0.95 V, so the segment came back into R3 at large
swings and the gain grew by about 3.4%. R2's gate on the falling side moved
the other way and added to it.

Each chain now runs from the virtual ground through the 0.64, 0.08, 0.16
and 0.32 segments to its base, so both gates that code 6 closes sit at the
virtual ground. Every trim gate is low-Vt at its former width, the PMOS at
L 0.35, so that a closed gate off the virtual ground at another code still
conducts: at the same corner a W 4 gate stays under 4.0 kOhm over 0.5 to
1.35 V. The new order alone would have put code 3 (ss_cold's trim) into the
same band, with an 11% gain error between 5 and 100 fC in the shaper alone,
and low-Vt gates bring that to 0.8%. Gates two and four times wider made
codes 3 and 9 worse, because their capacitance on the chain nodes slowed
the stages.

The gates' capacitance at the two virtual grounds costs noise. The noise
bench at ff_hot reads enc_e 1958 e- with these gates, 1940 e- with standard
gates in the new order, 2003 e- with low-Vt PMOS gates twice as wide, and
1927 e- before the change.

At ss_cold_rclow (``signoff sim`` on the schematic with the filter
extracted) inl_gas now reads 0.42%, the event gain 3.79 mV/fC against 3.93,
since the expansion no longer lifts the 50 fC event, and the smallest phase
margin 54.4 deg (shaper first stage) against 55.2. That leaves the function
row 1% above its limit there, and a higher shaper gain is not open, because
the trim bench's gain at ff_hot and ss_cold_rclow already reads 6.1 to 6.2
mV/fC against 6.25. The shaper's time constants at tt moved by 0.6%, so
model/parameters_tt.txt was refreshed. What remains of the INL is the
filter's own expansion at small charges, which reads as 0.42% at 0 fC.

In the CI run of 0e3de8f, enc_e reads 1643, 1406, 1958 and 1549 e- at tt,
ss_cold, ff_hot and ss_cold_rclow, 1.6 to 2.8% above the CI run of c6f971c,
inl_gas 0.15 to 0.42% and inl_si 0.26 to 0.63% over 21 charges. That run
took 2188 s of wall time and 252 min of CPU against 1127 s and 119 min for
c6f971c. On the machine that ran it, the event bench at tt takes 31 to 34 s
of CPU at 8869ee1 and at 5e5f14d alike, against 13.8 s a run in the CI run
of 7d5d6ed, so most of that rise is the machine. The new linearity benches
take about 5 min of CPU at one corner there, against 5.5 min for the
five-channel decks.
The CI run of fc36957, which changes only how the benches write their decks
and compute the INL figure, gave the same figures in 2823 s of wall time and
334 min of CPU on the same machine, so its run time varies by about a third
from one run to the next.
