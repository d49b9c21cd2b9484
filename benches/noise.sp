* laidecon noise, gas range, track mode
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

* Gas event of 50 fC at 4 us, and a fast 20 fC charge on a second channel
xchannel in out hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector in 0 gas_detector q=50f start=4u
cload out 0 2p
inoise 0 in dc 0 ac 1
xfast in_fast out_fast hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector_fast in_fast 0 fast_detector q=20f start=4u
cload_fast out_fast 0 2p
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

* Controls: active, tracking, gas range
xbias_en bias_en vdd 0 control_level level={vdd}
xreset reset vdd 0 control_level level=0
xclamp clamp vdd 0 control_level level=0

* Hold the filter's summing nodes at their clamped DC
* The pseudo-resistor across each summing node is too weak to set an
* operating point, which the clamp sets in use. These bench-only 10 GOhm
* resistors stand for that state; their noise is three orders below the CSA's.
rhold xchannel.deconv_out xchannel.xdeconv.sum 10g
rhold_fast xfast.deconv_out xfast.xdeconv.sum 10g
xhold hold vdd 0 control_level level=0
xrange range_q vdd 0 control_level level=0

.control
set num_threads=1
noise v(out) inoise dec 20 1k 100meg
wrdata noise_density.txt noise1.onoise_spectrum
setplot noise2
let out_noise_uv = 1e6*onoise_total
echo "out_noise_uv = $&out_noise_uv"
let noise_total = onoise_total
setplot const

* Event peaks in track mode
tran 1n 5u
meas tran base avg v(out) from=3.5u to=3.99u
meas tran top max v(out) from=4u to=5u
meas tran base_fast avg v(out_fast) from=3.5u to=3.99u
meas tran top_fast max v(out_fast) from=4u to=5u

* Refer the output noise to the event's charge
let electrons = 50e-15/1.602177e-19
let electrons_fast = 20e-15/1.602177e-19
let enc_e = noise2.noise_total*electrons/(top - base)
let enc_fast_e = noise2.noise_total*electrons_fast/(top_fast - base_fast)
let peak_mv = 1e3*(top - base)
echo "peak_mv = $&peak_mv"
echo "enc_e = $&enc_e"
echo "enc_fast_e = $&enc_fast_e"
.endc
.end
