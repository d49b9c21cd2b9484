* laidecon supply power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias.spice
.include ../build/xschem/csa.spice
.include ../build/xschem/deconv.spice
.include ../build/xschem/shaper.spice
.include ../build/xschem/trackhold.spice
.include $ROOT/netlist/laidecon.spice
.include $ROOT/build/gates/sequencer.spice
.include $ROOT/netlist/wireload.spice
.include $ROOT/benches/include/detector.spice
.include $ROOT/benches/include/controls.spice

vdd vdd 0 {vdd}

* Tighten the time-step control for the sequencer's gates
* With the default trtol of 7 a step can span a whole clock edge, and the
* flops then take the data of that same edge.
.option trtol=1

* System inputs: en at 1 us, gas event at 16 us, hold at 16.22 us
* The clock stops after its edge at 20 us and en falls at 20.5 us with no
* clock edge after it, as a system that stops the clock first would do.
* Every filtered gate is pulled to its off rail in power-down. The current is
* read 20 us after en falls, and its drift over the 10 us before is reported
* to show that it has settled.
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 200)
ven en 0 pwl(0 0 1u 0 1.001u {vdd} 20.5u {vdd} 20.501u 0)
vrange range 0 0
vhold hold_level 0 pwl(0 0 16.22u 0 16.221u {vdd} 18u {vdd} 18.001u 0)
xhold hold_level hold vdd 0 control_buffer

xchannel in out hold clk en range ready tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon
xdetector in 0 gas_detector q=50f start=16u
cload out 0 2p
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

.control
set num_threads=1
save i(vdd) v(ready) v(vdd)
tran 10n 43u
meas tran ready_at when v(ready)=0.9 rise=1
meas tran active_current avg i(vdd) from=15.5u to=20u
meas tran early_current avg i(vdd) from=31u to=33u
meas tran down_current avg i(vdd) from=41u to=43u
meas tran supply avg v(vdd) from=15.5u to=20u
let active_mw = -1e3*active_current*supply
let pd_ua = -1e6*down_current
let pd_drift_na = 1e9*(down_current - early_current)
echo "active_mw = $&active_mw"
echo "pd_ua = $&pd_ua"
echo "pd_drift_na = $&pd_drift_na"
.endc
.end
