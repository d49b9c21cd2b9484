* laidecon channel

* Analog channel with its control inputs
.subckt laidecon_core in out hold bias_en reset clamp range_q vdd vss
xbias bias_en ib_csa ib_fb ib_pz ib_dec ib_sh ib_th vref_dec vref_sh vdd vss bias
xcsa in csa_out reset range_q bias_en ib_csa ib_fb vdd vss csa
xdeconv csa_out deconv_out clamp range_q ib_dec vref_dec vdd vss deconv
xshaper deconv_out shaper_out ib_sh ib_pz vref_sh vdd vss shaper
xtrackhold shaper_out out hold bias_en ib_th vdd vss trackhold
xwires in csa_out deconv_out shaper_out out ib_csa ib_fb ib_pz ib_dec ib_sh ib_th
+ vref_dec vref_sh hold bias_en reset clamp range_q vss wireload
.ends

* Control buffer of two kit inverters
.subckt control_buffer in out vdd vss
xfirst in vss vss vdd vdd middle sky130_fd_sc_hd__inv_1
xsecond middle vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends

* Whole channel with the wake-up sequencer
*
* The sequencer runs in Icarus through d_cosim. Every control it drives
* reaches the analog blocks through kit inverters, never from a bridge.
.subckt laidecon in out hold clk en range ready vdd vss
aadc [clk en range] [clk_d en_d range_d] logic_in
aseq [clk_d en_d range_d] [bias_en_d reset_d clamp_d range_q_d ready_d] sequencer_model
adac [bias_en_d reset_d clamp_d range_q_d ready_d] [bias_en_a reset_a clamp_a range_q_a ready_a] logic_out
xbuf_bias bias_en_a bias_en vdd vss control_buffer
xbuf_reset reset_a reset vdd vss control_buffer
xbuf_clamp clamp_a clamp vdd vss control_buffer
xbuf_range range_q_a range_q vdd vss control_buffer
xbuf_ready ready_a ready vdd vss control_buffer
xcore in out hold bias_en reset clamp range_q vdd vss laidecon_core
.model logic_in adc_bridge(in_low=0.6 in_high=1.1 rise_delay=1n fall_delay=1n)
.model logic_out dac_bridge(out_low=0.0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n)
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.ends
