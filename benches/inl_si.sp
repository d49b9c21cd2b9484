* laidecon linearity, solid-state range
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

* Five fast charges from 0 to 200 fC at 4 us, hold 200 ns after their start
xchannel0 in0 out0 hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector0 in0 0 fast_detector q=0 start=4u
xchannel1 in1 out1 hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector1 in1 0 fast_detector q=50f start=4u
xchannel2 in2 out2 hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector2 in2 0 fast_detector q=100f start=4u
xchannel3 in3 out3 hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector3 in3 0 fast_detector q=150f start=4u
xchannel4 in4 out4 hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector4 in4 0 fast_detector q=200f start=4u
xcharge4_again in4 0 fast_charge q=200f start=24u
cload0 out0 0 2p
cload1 out1 0 2p
cload2 out2 0 2p
cload3 out3 0 2p
cload4 out4 0 2p
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

* Controls: reset opens at 1 us and clamp at 2 us, active, solid-state range, hold at 4.2 us and again
* at 24.2 us for a second full-scale charge 20 us after the first
xbias_en bias_en vdd 0 control_level level={vdd}
vreset reset_level 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xreset reset_level reset vdd 0 control_buffer
vclamp clamp_level 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xclamp clamp_level clamp vdd 0 control_buffer
xrange range_q vdd 0 control_level level={vdd}
vhold hold_level 0 pwl(0 0 4.2u 0 4.201u {vdd} 5u {vdd} 5.001u 0 24.2u 0 24.201u {vdd})
xhold hold_level hold vdd 0 control_buffer

.control
set num_threads=1
save v(out0) v(out1) v(out2) v(out3) v(out4)
tran 2n 24.7u 0 10n
meas tran held0 avg v(out0) from=4.4u to=4.6u
meas tran held1 avg v(out1) from=4.4u to=4.6u
meas tran held2 avg v(out2) from=4.4u to=4.6u
meas tran held3 avg v(out3) from=4.4u to=4.6u
meas tran held4 avg v(out4) from=4.4u to=4.6u
meas tran before_again avg v(out4) from=23.5u to=23.99u
meas tran held_again avg v(out4) from=24.4u to=24.6u

* Place the second charge on the empty channel's pedestal by its own step
let again = held0 + held_again - before_again
echo "0 50 100 150 200 200" > inl_charges.txt
echo "$&held0 $&held1 $&held2 $&held3 $&held4 $&again" > inl_held.txt
.endc
.end
