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

This failure is open. In power-down the CSA's input node drifts to about
1.6 V. When the bias comes up the input device is off, the folding sink
pulls the CSA output to about 20 mV, and the reset-mode feedback can move
the 10 pF input by only about 1 uA, so the woken channel does not settle
within the wake count (wake, tt: the 100 fC event after ready gives no
pulse). A switch that joined the CSA output to its input while the bias was
off, released 1 to 3 us after the bias came up, was tried and removed: the
diode-connected amplifier settled too slowly with 14 pF on the joined node
and latched again at release.

Headroom at ss_cold
-------------------

The low-Vt input device and the divider's reference keep the CSA's output
DC apart from its input DC. With 200 fC in the solid-state range at ss
1.7 V -20 C the CSA block bench gives an input DC of 0.917 V, an output DC
of 1.109 V, a 513 mV swing and 68 mV as the smallest Vds over Vdsat of the
signal path at the bottom of the swing (csa_tb, second cut). The channel's
inl_si at ss_cold is 0.40% of full scale (signoff run, all corners).
