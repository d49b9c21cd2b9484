* CSA range change against channels that stayed in the new range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/bias.spice
.include ../../build/xschem/csa.spice
.include ../../build/xschem/deconv.spice
.include ../../build/xschem/shaper.spice
.include ../../build/xschem/trackhold.spice
.include $ROOT/netlist/laidecon.spice
.include $ROOT/netlist/wireload.spice
.include $ROOT/benches/include/detector.spice
.include $ROOT/benches/include/controls.spice

vdd vdd 0 {vdd}

* Solid-state to gas, and a gas channel beside it; 100 fC gas event 0.3 us after ready, held 260 ns later
xto_gas in_to_gas out_to_gas hold_gas bias_en reset_change clamp_change range_to_gas tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_to_gas in_to_gas 0 gas_detector q=100f start=27.3u
cload_to_gas out_to_gas 0 2p
xstay_gas in_stay_gas out_stay_gas hold_gas bias_en reset clamp range_gas tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_stay_gas in_stay_gas 0 gas_detector q=100f start=27.3u
cload_stay_gas out_stay_gas 0 2p
vhold_gas hold_gas_level 0 pwl(0 0 27.56u 0 27.561u {vdd})
xhold_gas hold_gas_level hold_gas vdd 0 control_buffer

* Gas to solid-state, and a solid-state channel beside it; 200 fC fast charge 0.3 us after ready, tracking
xto_si in_to_si out_to_si hold_si bias_en reset_change clamp_change range_to_si tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_to_si in_to_si 0 fast_detector q=200f start=27.3u
cload_to_si out_to_si 0 2p
xstay_si in_stay_si out_stay_si hold_si bias_en reset clamp range_si tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_stay_si in_stay_si 0 fast_detector q=200f start=27.3u
cload_stay_si out_stay_si 0 2p
xhold_si hold_si vdd 0 control_level level=0
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

* Wake every channel: reset opens at 1 us and clamp at 2 us
xbias_en bias_en vdd 0 control_level level={vdd}
vreset reset_level 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xreset reset_level reset vdd 0 control_buffer
vclamp clamp_level 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xclamp clamp_level clamp vdd 0 control_buffer
xrange_gas range_gas vdd 0 control_level level=0
xrange_si range_si vdd 0 control_level level={vdd}

* Change range at 20 us as the sequencer does: RANGE 1 us with reset and clamp, CSA 2 us with
* clamp alone, SETTLE 4 us, so ready rises at 27 us
vreset_change reset_change_level 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0)
xreset_change reset_change_level reset_change vdd 0 control_buffer
vclamp_change clamp_change_level 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 20u 0 20.001u {vdd} 23u {vdd} 23.001u 0)
xclamp_change clamp_change_level clamp_change vdd 0 control_buffer
vrange_to_gas range_to_gas_level 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
xrange_to_gas range_to_gas_level range_to_gas vdd 0 control_buffer
vrange_to_si range_to_si_level 0 pwl(0 0 20u 0 20.001u {vdd})
xrange_to_si range_to_si_level range_to_si vdd 0 control_buffer

.control
set num_threads=1
save v(out_to_gas) v(out_stay_gas) v(out_to_si) v(out_stay_si) v(xto_gas.csa_out) v(xstay_gas.csa_out)
tran 2n 32u 0 10n
meas tran csa_ready_v find v(xto_gas.csa_out) at=27u
meas tran csa_stay_v find v(xstay_gas.csa_out) at=27u
let csa_offset_mv = 1000*(csa_ready_v - csa_stay_v)
echo "csa_offset_mv = $&csa_offset_mv"
linearize v(out_to_gas) v(out_stay_gas) v(out_to_si) v(out_stay_si)
wrdata csa_range.txt v(out_to_gas) v(out_stay_gas) v(out_to_si) v(out_stay_si)
.endc
.end
