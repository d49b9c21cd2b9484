* Channel with the sequencer in Icarus

* Whole channel, its sequencer as the routed gates in Icarus
*
* The inputs cross at half the supply with no unknown band, because an
* unknown between two levels reaches the flops as an extra clock edge. Every
* control reaches the analog blocks through the same kit inverters as in
* laidecon. Note that d_cosim gives every output 0 at the operating point,
* so reset and clamp rise to their power-down level 2.5 ns into the run,
* over a microsecond before bias_en. The output bridges drive from ground,
* so vss must be the bench's ground.
.subckt laidecon_cosim in out hold clk en range ready tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd vss
ainputs [%vd(clk vss) %vd(en vss) %vd(range vss)] [clk_d en_d range_d] sequencer_input
asequencer [clk_d en_d range_d] [bias_en_d reset_d clamp_d range_q_d ready_d] sequencer_gates_cosim
aoutputs [bias_en_d reset_d clamp_d range_q_d ready_d] [bias_en_g reset_g clamp_g range_q_g ready_g] sequencer_output
xbuf_bias bias_en_g bias_en vdd vss control_buffer
xbuf_reset reset_g reset vdd vss control_buffer
xbuf_clamp clamp_g clamp vdd vss control_buffer
xbuf_range range_q_g range_q vdd vss control_buffer
xbuf_ready ready_g ready vdd vss control_buffer
xcore in out hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd vss laidecon_core
.ends

.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2}
.model sequencer_output dac_bridge out_low=0 out_high={vdd}

* Compiled image of benches/include/sequencer_cosim.v, in the run folder
.model sequencer_gates_cosim d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
