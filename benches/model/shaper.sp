* laidecon model: shaper block, input step
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/laidecon.spice
.include @ROOT@/benches/include/controls.spice
.include @ROOT@/benches/model/loads.spice

vdd vdd 0 {vdd}

* Shaper with its bias, loaded by the track-and-hold
xbias bias_en ib_csa ib_fb ib_pz ib_dec ib_sh ib_th vref_dec vref_sh vdd 0 bias
xshaper in shaper_out ib_sh ib_pz vref_sh tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 shaper
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal
xtrackhold shaper_out out hold bias_en ib_th vdd 0 trackhold
cload out 0 2p
xsink_csa ib_csa vdd bias_sink
xsink_fb ib_fb vdd bias_sink
xsink_dec ib_dec vdd bias_sink

* Filter stand-in at the filter's own output level, stepping at the bench's step time
vin in 0 pwl(0 @IN_DC@ @STEP@ @IN_DC@ @STEP_END@ @IN_END@)

* Active, tracking
xbias_en bias_en vdd 0 control_level level={vdd}
xhold hold vdd 0 control_level level=0

.control
set num_threads=1
save v(shaper_out)
echo "shaper: step"
tran 2n 25u 0 5n
linearize v(shaper_out)
wrdata @OUTPUT@ v(shaper_out)
.endc
.end
