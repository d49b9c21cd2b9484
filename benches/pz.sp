* laidecon pole-zero tracking, CSA and shaper
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias.spice
.include ../build/xschem/csa.spice
.include ../build/xschem/deconv.spice
.include ../build/xschem/shaper.spice
.include ../build/xschem/trackhold.spice
.include $ROOT/netlist/laidecon.spice
.include $ROOT/benches/include/detector.spice
.include $ROOT/benches/include/controls.spice

vdd vdd 0 {vdd}

* Place the charges 4 us after the clamp opens, so the 2 us drift window before
* them starts once the filter has recovered from the clamp's release
.param event=5u
.csparam event={event}

* One chain a charge: gas-range CSA, bypassed filter, shaper
* The filter is bypassed so the shaper sees the CSA's own decay with a flat
* gain, and the CSA runs in the gas range for the full 500 mV swing.
.subckt pz_chain in shaper_out csa_out tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd vss
xbias bias_en ib_csa ib_fb ib_pz ib_dec ib_sh ib_th vref_dec vref_sh vdd vss bias
xcsa in csa_out reset gas bias_en ib_csa ib_fb vdd vss csa
xdeconv csa_out deconv_out clamp bypass ib_dec vref_dec vdd vss deconv
xshaper deconv_out shaper_out ib_sh ib_pz vref_sh tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd vss shaper
xtrackhold shaper_out out hold bias_en ib_th vdd vss trackhold
cload out vss 2p
xbias_en bias_en vdd vss control_level level={vdd}
xgas gas vdd vss control_level level=0
xbypass bypass vdd vss control_level level={vdd}
xhold hold vdd vss control_level level=0
xreset reset vdd vss control_level level=0
vclamp clamp_level vss pwl(0 {vdd} 1u {vdd} 1.001u 0)
xclamp clamp_level clamp vdd vss control_buffer
.ends

* Fast charges of 10, 50 and 100 fC, 4 us after the clamp opens
xchain10 in10 out10 csa10 tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 pz_chain
xdetector10 in10 0 fast_detector q=10f start={event}
xchain50 in50 out50 csa50 tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 pz_chain
xdetector50 in50 0 fast_detector q=50f start={event}
xchain100 in100 out100 csa100 tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 pz_chain
xdetector100 in100 0 fast_detector q=100f start={event}
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

.control
set num_threads=1
save v(out10) v(out50) v(out100) v(csa10) v(csa50) v(csa100)
let stop = event + 10u
tran 5n $&stop
linearize v(out10) v(out50) v(out100) v(csa10) v(csa50) v(csa100)
wrdata pz_out.txt v(out10) v(out50) v(out100) v(csa10) v(csa50) v(csa100)
.endc
.end
