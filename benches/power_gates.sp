* laidecon supply power, sequencer gates
.include @HEADER@
.include @ROOT@/netlist/laidecon.spice
.include @ROOT@/build/gates/sequencer.spice

* Gates on a supply of their own, the control buffers on another
vlogic vlogic 0 {vdd}
vbuffers vbuffers 0 {vdd}

* Keep the default trtol of 7
* The gates alone take 25 s per microsecond of clock at trtol=1 and about 8 s
* at 7. The bench checks that ready rises with the channel's run, so a flop
* that took the data of its own clock edge would fail it.
* System inputs of benches/power.sp
* Both power-down windows follow soon after en falls, and the run ends at
* 23 us. The gates' leakage then reads about 0.2 nA above its value 20 us
* later (1.62 against 1.41 nA at tt), which errs on the safe side. The
* channel's run keeps its own later windows, because its bias settles slowly.
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 200)
ven en 0 pwl(0 0 1u 0 1.001u {vdd} 20.5u {vdd} 20.501u 0)
vrange range 0 0

* Routed gates, loaded by the channel's control buffers
xsequencer clk en range bias_en_g reset_g clamp_g range_q_g ready_g vlogic 0 sequencer_gates
xbuf_bias bias_en_g bias_en vbuffers 0 control_buffer
xbuf_reset reset_g reset vbuffers 0 control_buffer
xbuf_clamp clamp_g clamp vbuffers 0 control_buffer
xbuf_range range_q_g range_q vbuffers 0 control_buffer
xbuf_ready ready_g ready vbuffers 0 control_buffer

.control
set num_threads=1
save i(vlogic) v(ready)
tran 10n 23u
meas tran ready_at when v(ready)=0.9 rise=1
meas tran active_current avg i(vlogic) from=15.5u to=20u
meas tran early_current avg i(vlogic) from=21u to=22u
meas tran down_current avg i(vlogic) from=22u to=23u
echo "gates_ready_at = $&ready_at"
echo "gates_active_current = $&active_current"
echo "gates_early_current = $&early_current"
echo "gates_down_current = $&down_current"
.endc
.end
