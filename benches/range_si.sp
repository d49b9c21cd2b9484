* laidecon range change, gas to solid-state
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/laidecon.spice
.include @ROOT@/netlist/wireload.spice
.include @ROOT@/benches/include/cosim_channel.spice
.include @ROOT@/benches/include/detector.spice
.include @ROOT@/benches/include/controls.spice

vdd vdd 0 {vdd}

* System inputs: 10 MHz clock, en rises at 1 us in the gas range
* range rises at 18 us, 1.75 us after ready, and ready rises again at about
* 25.25 us. The clock stops after 260 cycles, 1.8 us after that.
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 260)
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
vrange range 0 pwl(0 0 18u 0 18.001u {vdd})

* Channel changing range, tracking a 200 fC fast charge 0.3 us after ready
xchange in out hold clk en range ready tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_cosim
xdetector in 0 fast_detector q=200f start=25.55u
cload out 0 2p
xhold hold vdd 0 control_level level=0

* Channel active in the solid-state range from 2 us, with the same charge
xstayed in_ref out_ref hold_ref bias_ref reset_ref clamp_ref range_ref tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector_ref in_ref 0 fast_detector q=200f start=25.55u
cload_ref out_ref 0 2p
xhold_ref hold_ref vdd 0 control_level level=0
xbias_ref bias_ref vdd 0 control_level level={vdd}
vreset_ref reset_ref_level 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xreset_ref reset_ref_level reset_ref vdd 0 control_buffer
vclamp_ref clamp_ref_level 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xclamp_ref clamp_ref_level clamp_ref vdd 0 control_buffer
xrange_ref range_ref vdd 0 control_level level={vdd}
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

.control
set num_threads=1
save v(out) v(out_ref) v(ready)
tran 10n 46u
linearize v(out) v(out_ref) v(ready)
wrdata range_si_out.txt v(out) v(out_ref) v(ready)
.endc
.end
