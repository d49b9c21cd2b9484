* laidecon baseline recovery, gas range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias.spice
.include ../build/xschem/csa.spice
.include ../build/xschem/deconv.spice
.include ../build/xschem/shaper.spice
.include ../build/xschem/trackhold.spice
.include $ROOT/netlist/laidecon.spice
.include $ROOT/netlist/wireload.spice
.include $ROOT/benches/include/detector.spice
.include $ROOT/benches/include/controls.spice

vdd vdd 0 {vdd}

* Place the event 4 us after the clamp opens, so the 2 us drift window before
* it starts once the filter has recovered from the clamp's release
.param event=5u
.csparam event={event}

* Gas event of 50 fC, tracking throughout
xchannel in out hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector in 0 gas_detector q=50f start={event}
cload out 0 2p
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

* Controls: active, tracking, gas range, reset released from the start, clamp
* opens at 1 us. Keep the clamp closed through the operating point, because
* the filter's summing node has no DC path while it is open.
xbias_en bias_en vdd 0 control_level level={vdd}
xreset reset vdd 0 control_level level=0
vclamp clamp_level 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xclamp clamp_level clamp vdd 0 control_buffer
xhold hold vdd 0 control_level level=0
xrange range_q vdd 0 control_level level=0

.control
set num_threads=1
save v(out)
let stop = event + 11.5u
tran 5n $&stop
linearize v(out)
wrdata baseline_out.txt v(out)
.endc
.end
