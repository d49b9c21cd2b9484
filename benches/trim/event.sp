* laidecon trim: gas event gain, peak and baseline at one code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/laidecon.spice
.include @ROOT@/netlist/wireload.spice
.include @ROOT@/benches/include/detector.spice
.include @ROOT@/benches/include/controls.spice

vdd vdd 0 {vdd}

* Tracking channel, 50 fC gas event at 4 us
xtrack in_track out_track hold_track bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_track in_track 0 gas_detector q=50f start=4u
cload_track out_track 0 2p
xhold_track hold_track vdd 0 control_level level=0

* Held channel, the same event, hold at 260 ns after its start
xheld in_held out_held hold_held bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_held in_held 0 gas_detector q=50f start=4u
cload_held out_held 0 2p
vhold_held hold_held_level 0 pwl(0 0 4.26u 0 4.261u {vdd})
xhold_held hold_held_level hold_held vdd 0 control_buffer
@TRIM@

* Shared controls: reset released from the start, clamp opens at 1 us, active, gas range
* The CSA starts from its settled operating point. The clamp stays closed
* through it, because the filter's summing node has no DC path while it is open.
xbias_en bias_en vdd 0 control_level level={vdd}
xreset reset vdd 0 control_level level=0
vclamp clamp_level 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xclamp clamp_level clamp vdd 0 control_buffer
xrange range_q vdd 0 control_level level=0

.control
set num_threads=1
option temp=@TEMP@
save v(out_track) v(out_held)
tran 5n 15.5u
linearize v(out_track) v(out_held)
wrdata @OUTPUT@ v(out_track) v(out_held)
.endc
.end
