* Channel with the sequencer in Icarus

* Whole channel, its sequencer as the routed gates in Icarus
*
* The inputs cross at half the supply with no unknown band, because an
* unknown between two levels reaches the flops as an extra clock edge. At the
* operating point the gates' outputs are still unknown, so each output bridge
* takes its power-down level for that state. Every control reaches the
* analog blocks through the same kit inverters as in laidecon.
.subckt laidecon_cosim in out hold clk en range ready tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd vss
ainputs [%vd(clk vss) %vd(en vss) %vd(range vss)] [clk_d en_d range_d] sequencer_input
asequencer [clk_d en_d range_d] [bias_en_d reset_d clamp_d range_q_d ready_d] sequencer_gates_cosim
aoff [bias_en_d range_q_d ready_d] [bias_en_g range_q_g ready_g] sequencer_output_low
aon [reset_d clamp_d] [reset_g clamp_g] sequencer_output_high
xbuf_bias bias_en_g bias_en vdd vss control_buffer
xbuf_reset reset_g reset vdd vss control_buffer
xbuf_clamp clamp_g clamp vdd vss control_buffer
xbuf_range range_q_g range_q vdd vss control_buffer
xbuf_ready ready_g ready vdd vss control_buffer
xcore in out hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd vss laidecon_core
.ends

.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2}
.model sequencer_output_low dac_bridge out_low=0 out_high={vdd} out_undef=0
.model sequencer_output_high dac_bridge out_low=0 out_high={vdd} out_undef={vdd}

* Compiled image of benches/include/sequencer_cosim.v, in the run folder
.model sequencer_gates_cosim d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
