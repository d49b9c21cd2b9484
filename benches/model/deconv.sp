* laidecon model: filter block, clamp release and input step in both modes
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/laidecon.spice
.include @ROOT@/benches/include/controls.spice
.include @ROOT@/benches/model/loads.spice

vdd vdd 0 {vdd}

* Filter with its bias, loaded by the shaper
xbias bias_en ib_csa ib_fb ib_pz ib_dec ib_sh ib_th vref_dec vref_sh vdd 0 bias
xdeconv in deconv_out clamp range_q ib_dec vref_dec vdd 0 deconv
xshaper deconv_out shaper_out ib_sh ib_pz vref_sh tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 shaper
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal
xsink_csa ib_csa vdd bias_sink
xsink_fb ib_fb vdd bias_sink
xsink_th ib_th vdd bias_sink
cshaper_out shaper_out 0 1p

* CSA stand-in at the CSA's own output level, stepping at the event time
vin in 0 pwl(0 @IN_DC@ @EVENT@ @IN_DC@ @EVENT_END@ @IN_END@)

* Active from the start, clamp open at 2 us, filter in use
xbias_en bias_en vdd 0 control_level level={vdd}
vclamp clamp_level 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xclamp clamp_level clamp vdd 0 control_buffer
vrange range_level 0 0
xrange range_level range_q vdd 0 control_buffer

.control
set num_threads=1
save v(deconv_out)

echo "deconv: step with the filter in use"
tran 5n 80u 0 10n
linearize v(deconv_out)
wrdata @OUTPUT_GAS@ v(deconv_out)

echo "deconv: step in bypass"
alter vrange dc = @VDD@
alter @vin[pwl] = [ 0 @IN_DC@ @BYPASS_STEP@ @IN_DC@ @BYPASS_END@ @IN_END@ ]
tran 5n 9u 0 10n
linearize v(deconv_out)
wrdata @OUTPUT_BYPASS@ v(deconv_out)
.endc
.end
