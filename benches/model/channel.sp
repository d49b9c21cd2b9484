* laidecon model: transistor channel on the model's event and controls
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/laidecon.spice
.include @ROOT@/netlist/wireload.spice
.include @ROOT@/benches/include/detector.spice
.include @ROOT@/benches/include/controls.spice

vdd vdd 0 {vdd}

* Gas event of 50 fC at the model's event time, tracking throughout
xchannel in out hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector in 0 gas_detector q=50f start=@EVENT@
cload out 0 2p
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

* Controls at the model's sequencer edges
vbias_en bias_en_level 0 pwl(@BIAS_EN@)
xbias_en bias_en_level bias_en vdd 0 control_buffer
vreset reset_level 0 pwl(@RESET@)
xreset reset_level reset vdd 0 control_buffer
vclamp clamp_level 0 pwl(@CLAMP@)
xclamp clamp_level clamp vdd 0 control_buffer
xhold hold vdd 0 control_level level=0
xrange range_q vdd 0 control_level level=0

.control
set num_threads=1
save v(out)
echo "channel: transient"
tran 5n @STOP@
linearize v(out)
wrdata @OUTPUT@ v(out)
.endc
.end
