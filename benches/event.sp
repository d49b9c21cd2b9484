* laidecon event gain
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

* Place the events 4 us after the clamp opens, so the 2 us drift window before
* them starts once the filter has recovered from the clamp's release
.param event=5u
.csparam event={event}

* Gas range, 50 fC gas event, hold at 260 ns after its start
xgas in_gas out_gas hold_gas bias_en reset clamp range_gas tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_gas in_gas 0 gas_detector q=50f start={event}
cload_gas out_gas 0 2p
vhold_gas hold_gas_level 0 pwl(0 0 {event+0.26u} 0 {event+0.261u} {vdd})
xhold_gas hold_gas_level hold_gas vdd 0 control_buffer
xrange_gas range_gas vdd 0 control_level level=0

* Solid-state range, 100 fC fast charge, hold at 200 ns
xsi in_si out_si hold_si bias_en reset clamp range_si tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_si in_si 0 fast_detector q=100f start={event}
cload_si out_si 0 2p
vhold_si hold_si_level 0 pwl(0 0 {event+0.2u} 0 {event+0.201u} {vdd})
xhold_si hold_si_level hold_si vdd 0 control_buffer
xrange_si range_si vdd 0 control_level level={vdd}
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

* Shared controls: active, reset released from the start, clamp opens at 1 us
* Keep the clamp closed through the operating point, because the filter's
* summing node has no DC path while it is open.
xbias_en bias_en vdd 0 control_level level={vdd}
xreset reset vdd 0 control_level level=0
vclamp clamp_level 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xclamp clamp_level clamp vdd 0 control_buffer

.control
set num_threads=1
let stop = event + 0.8u
let base_from = event - 0.5u
let base_to = event - 0.01u
let held_from = event + 0.4u
let held_to = event + 0.6u
tran 1n $&stop 0 5n
meas tran base_gas avg v(out_gas) from=$&base_from to=$&base_to
meas tran held_gas avg v(out_gas) from=$&held_from to=$&held_to
meas tran base_si avg v(out_si) from=$&base_from to=$&base_to
meas tran held_si avg v(out_si) from=$&held_from to=$&held_to
let gain_mv_fc = (held_gas - base_gas)*1e3/50
let si_gain_mv_fc = (held_si - base_si)*1e3/100
let gain_ratio = gain_mv_fc/si_gain_mv_fc
echo "gain_mv_fc = $&gain_mv_fc"
echo "si_gain_mv_fc = $&si_gain_mv_fc"
echo "gain_ratio = $&gain_ratio"
linearize v(xgas.shaper_out) v(xsi.shaper_out) v(out_gas) v(out_si)
wrdata event_shaper.txt v(xgas.shaper_out) v(xsi.shaper_out) v(out_gas) v(out_si)
.endc
.end
