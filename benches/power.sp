* laidecon supply power, channel
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/laidecon.spice
.include @ROOT@/netlist/wireload.spice
.include @ROOT@/benches/include/cosim_channel.spice
.include @ROOT@/benches/include/detector.spice
.include @ROOT@/benches/include/controls.spice

vdd vdd 0 {vdd}

* System inputs: en at 1 us, gas event at 16 us, hold at 16.22 us
* The clock stops after its edge at 20 us and en falls at 20.5 us with no
* clock edge after it, as a system that stops the clock first would do.
* Every filtered gate is pulled to its off rail in power-down. The current is
* read 20 us after en falls, and its drift over the 10 us before is reported
* to show that it has settled. The sequencer's own current comes from
* benches/power_gates.sp, with the same inputs.
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 200)
ven en 0 pwl(0 0 1u 0 1.001u {vdd} 20.5u {vdd} 20.501u 0)
vrange range 0 0
vhold hold_level 0 pwl(0 0 16.22u 0 16.221u {vdd} 18u {vdd} 18.001u 0)
xhold hold_level hold vdd 0 control_buffer

xchannel in out hold clk en range ready tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_cosim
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
echo "channel_ready_at = $&ready_at"
echo "channel_active_current = $&active_current"
echo "channel_early_current = $&early_current"
echo "channel_down_current = $&down_current"
echo "channel_supply = $&supply"
.endc
.end
