* laidecon trim: gas event peak at one code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/laidecon.spice
.include @ROOT@/netlist/wireload.spice
.include @ROOT@/benches/include/detector.spice
.include @ROOT@/benches/include/controls.spice

vdd vdd 0 {vdd}

* Gas range, 50 fC gas event at 4 us, tracking
xchannel in out hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector in 0 gas_detector q=50f start=4u
cload out 0 2p
@TRIM@

* Controls: reset released from the start, clamp opens at 1 us, active, tracking, gas range
* The CSA starts from its settled operating point. The clamp stays closed
* through it, because the filter's summing node has no DC path while it is open.
xbias_en bias_en vdd 0 control_level level={vdd}
xreset reset vdd 0 control_level level=0
vclamp clamp_level 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xclamp clamp_level clamp vdd 0 control_buffer
xhold hold vdd 0 control_level level=0
xrange range_q vdd 0 control_level level=0

.control
set num_threads=1
option temp=@TEMP@
save v(xchannel.shaper_out)
tran 1n 5u
linearize v(xchannel.shaper_out)
wrdata @OUTPUT@ v(xchannel.shaper_out)
.endc
.end
