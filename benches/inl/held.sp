* laidecon linearity: held output of each charge
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/laidecon.spice
.include @ROOT@/netlist/wireload.spice
.include @ROOT@/benches/include/detector.spice
.include @ROOT@/benches/include/controls.spice

vdd vdd 0 {vdd}

* Channels, each on its own detector and hold buffer
@CHANNELS@
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

* Controls: active, reset released from the start, clamp opens at 1 us
* Keep the clamp closed through the operating point, because the filter's
* summing node has no DC path while it is open.
xbias_en bias_en vdd 0 control_level level={vdd}
xreset reset vdd 0 control_level level=0
vclamp clamp_level 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xclamp clamp_level clamp vdd 0 control_buffer
xrange range_q vdd 0 control_level level=@RANGE@
vhold hold_level 0 pwl(@HOLD@)

.control
set num_threads=1
save @OUTPUTS@
tran 2n @STOP@ 0 10n
linearize @OUTPUTS@
wrdata @DATA@ @OUTPUTS@
.endc
.end
