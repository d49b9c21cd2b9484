* laidecon channel

* Analog channel with its control inputs
.subckt laidecon_core in out hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd vss
xbias bias_en ib_csa ib_fb ib_pz ib_dec ib_sh ib_th vref_dec vref_sh vdd vss bias
xcsa in csa_out reset range_q bias_en ib_csa ib_fb vdd vss csa
xdeconv csa_out deconv_out clamp range_q ib_dec vref_dec vdd vss deconv
xshaper deconv_out shaper_out ib_sh ib_pz vref_sh tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd vss shaper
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
* The sequencer is its routed gate netlist, sequencer_gates, which a bench
* includes from build/gates/sequencer.spice. Every control it drives reaches
* the analog blocks through kit inverters, as on the chip.
.subckt laidecon in out hold clk en range ready tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd vss
xsequencer clk en range bias_en_g reset_g clamp_g range_q_g ready_g vdd vss sequencer_gates
xbuf_bias bias_en_g bias_en vdd vss control_buffer
xbuf_reset reset_g reset vdd vss control_buffer
xbuf_clamp clamp_g clamp vdd vss control_buffer
xbuf_range range_q_g range_q vdd vss control_buffer
xbuf_ready ready_g ready vdd vss control_buffer
xcore in out hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd vss laidecon_core
.ends
