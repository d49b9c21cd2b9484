* laidecon model: track-and-hold block, input swept in track mode
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/laidecon.spice
.include @ROOT@/benches/include/controls.spice
.include @ROOT@/benches/model/loads.spice

vdd vdd 0 {vdd}

* Track-and-hold with its bias, loaded by 2 pF
xbias bias_en ib_csa ib_fb ib_pz ib_dec ib_sh ib_th vref_dec vref_sh vdd 0 bias
xtrackhold in out hold bias_en ib_th vdd 0 trackhold
cload out 0 2p
xsink_csa ib_csa vdd bias_sink
xsink_fb ib_fb vdd bias_sink
xsink_pz ib_pz vdd bias_sink
xsink_dec ib_dec vdd bias_sink
xsink_sh ib_sh vdd bias_sink

* Shaper stand-in, swept over the output swing
vin in 0 @IN_LOW@

* Active, tracking
xbias_en bias_en vdd 0 control_level level={vdd}
xhold hold vdd 0 control_level level=0

.control
set num_threads=1
echo "trackhold: sweep"
dc vin @IN_LOW@ @IN_HIGH@ 0.01
wrdata @OUTPUT@ v(out)
.endc
.end
