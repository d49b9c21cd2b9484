* laidecon wake-up, gas range
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/laidecon.spice
.include @ROOT@/netlist/wireload.spice
.include @ROOT@/benches/include/cosim_channel.spice
.include @ROOT@/benches/include/detector.spice
.include @ROOT@/benches/include/controls.spice

vdd vdd 0 {vdd}

* System inputs: 10 MHz clock, en rises at 1 us, gas range
* The clock stops after 180 cycles, 1.8 us after ready, as a system that
* needs it only while the channel wakes would stop it.
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 180)
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
vrange range 0 0

* Channel waking from power-down, holding 260 ns after the event
* The event comes about 62 us after ready: the woken output settles over the
* 60 us after ready, and its last 10 us give the settled value.
xwake in out hold clk en range ready tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_cosim
xdetector in 0 gas_detector q=100f start=78u
cload out 0 2p
vhold hold_level 0 pwl(0 0 78.26u 0 78.261u {vdd} 79.26u {vdd} 79.261u 0)
xhold hold_level hold vdd 0 control_buffer

* Channel active from 2 us, after a short reset and clamp, for the DC operating point and the same event and hold
xactive in_ref out_ref hold_ref bias_ref reset_ref clamp_ref range_ref tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector_ref in_ref 0 gas_detector q=100f start=78u
cload_ref out_ref 0 2p
xhold_ref hold_level hold_ref vdd 0 control_buffer
xbias_ref bias_ref vdd 0 control_level level={vdd}
vreset_ref reset_ref_level 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xreset_ref reset_ref_level reset_ref vdd 0 control_buffer
vclamp_ref clamp_ref_level 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xclamp_ref clamp_ref_level clamp_ref vdd 0 control_buffer
xrange_ref range_ref vdd 0 control_level level=0
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

.control
set num_threads=1
save v(out) v(out_ref) v(ready)
tran 10n 80u
linearize v(out) v(out_ref) v(ready)
wrdata wake_out.txt v(out) v(out_ref) v(ready)
.endc
.end
