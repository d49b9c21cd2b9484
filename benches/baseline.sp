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

* Gas event of 50 fC at 21 us, tracking throughout
xchannel in out hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector in 0 gas_detector q=50f start=21u
cload out 0 2p
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

* Controls: the event waits 20 us for the CSA output DC after the reset opens at 1 us; clamp opens at 2 us, active, tracking, gas range
xbias_en bias_en vdd 0 control_level level={vdd}
vreset reset_level 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xreset reset_level reset vdd 0 control_buffer
vclamp clamp_level 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xclamp clamp_level clamp vdd 0 control_buffer
xhold hold vdd 0 control_level level=0
xrange range_q vdd 0 control_level level=0

.control
set num_threads=1
save v(out)
tran 5n 32.5u
linearize v(out)
wrdata baseline_out.txt v(out)
.endc
.end
