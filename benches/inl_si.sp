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

* Place the events 4 us after the clamp opens, so the 2 us drift window before
* them starts once the filter has recovered from the clamp's release
.param event=5u
.csparam event={event}

* Five fast charges from 0 to 200 fC, hold 200 ns after their start
xchannel0 in0 out0 hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector0 in0 0 fast_detector q=0 start={event}
xchannel1 in1 out1 hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector1 in1 0 fast_detector q=50f start={event}
xchannel2 in2 out2 hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector2 in2 0 fast_detector q=100f start={event}
xchannel3 in3 out3 hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector3 in3 0 fast_detector q=150f start={event}
xchannel4 in4 out4 hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector4 in4 0 fast_detector q=200f start={event}
xcharge4_again in4 0 fast_charge q=200f start={event+20u}
cload0 out0 0 2p
cload1 out1 0 2p
cload2 out2 0 2p
cload3 out3 0 2p
cload4 out4 0 2p
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

* Controls: active, solid-state range, reset released from the start, clamp
* opens at 1 us. Keep the clamp closed through the operating point, because
* the filter's summing node has no DC path while it is open. Hold again for a
* second full-scale charge 20 us after the first.
xbias_en bias_en vdd 0 control_level level={vdd}
xreset reset vdd 0 control_level level=0
vclamp clamp_level 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xclamp clamp_level clamp vdd 0 control_buffer
xrange range_q vdd 0 control_level level={vdd}
vhold hold_level 0 pwl(0 0 {event+0.2u} 0 {event+0.201u} {vdd} {event+1u} {vdd} {event+1.001u} 0
+ {event+20.2u} 0 {event+20.201u} {vdd})
xhold hold_level hold vdd 0 control_buffer

.control
set num_threads=1
save v(out0) v(out1) v(out2) v(out3) v(out4)
let stop = event + 20.7u
let held_from = event + 0.4u
let held_to = event + 0.6u
let before_from = event + 19.5u
let before_to = event + 19.99u
let again_from = event + 20.4u
let again_to = event + 20.6u
tran 2n $&stop 0 10n
meas tran held0 avg v(out0) from=$&held_from to=$&held_to
meas tran held1 avg v(out1) from=$&held_from to=$&held_to
meas tran held2 avg v(out2) from=$&held_from to=$&held_to
meas tran held3 avg v(out3) from=$&held_from to=$&held_to
meas tran held4 avg v(out4) from=$&held_from to=$&held_to
meas tran before_again avg v(out4) from=$&before_from to=$&before_to
meas tran held_again avg v(out4) from=$&again_from to=$&again_to

* Place the second charge on the empty channel's pedestal by its own step
let again = held0 + held_again - before_again
echo "0 50 100 150 200 200" > inl_charges.txt
echo "$&held0 $&held1 $&held2 $&held3 $&held4 $&again" > inl_held.txt

* Keep the outputs for their drift before the event
linearize v(out0) v(out1) v(out2) v(out3) v(out4)
wrdata inl_out.txt v(out0) v(out1) v(out2) v(out3) v(out4)
.endc
.end
