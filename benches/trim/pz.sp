* laidecon trim: pole-zero tails at one code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/laidecon.spice
.include @ROOT@/benches/include/detector.spice
.include @ROOT@/benches/include/controls.spice

vdd vdd 0 {vdd}

* One chain a charge: gas-range CSA, bypassed filter, shaper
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

* Fast charges of 10 and 100 fC at 4 us
xchain10 in10 out10 csa10 tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 pz_chain
xdetector10 in10 0 fast_detector q=10f start=4u
xchain100 in100 out100 csa100 tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 pz_chain
xdetector100 in100 0 fast_detector q=100f start=4u
@TRIM@

.control
set num_threads=1
option temp=@TEMP@
save v(out10) v(out100)
tran 5n 14u
linearize v(out10) v(out100)
wrdata @OUTPUT@ v(out10) v(out100)
.endc
.end
