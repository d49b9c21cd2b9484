* laidecon model: CSA block, waking in one range and changing to the other
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/laidecon.spice
.include @ROOT@/benches/include/detector.spice
.include @ROOT@/benches/include/controls.spice
.include @ROOT@/benches/model/loads.spice

vdd vdd 0 {vdd}

* CSA with its bias, loaded by the filter
.subckt csa_block in csa_out bias_en reset clamp range_q vdd
xbias bias_en ib_csa ib_fb ib_pz ib_dec ib_sh ib_th vref_dec vref_sh vdd 0 bias
xcsa in csa_out reset range_q bias_en ib_csa ib_fb vdd 0 csa
xdeconv csa_out deconv_out clamp range_q ib_dec vref_dec vdd 0 deconv
cdeconv_out deconv_out 0 1p
xsink_pz ib_pz vdd bias_sink
xsink_sh ib_sh vdd bias_sink
xsink_th ib_th vdd bias_sink
.ends

* One copy takes a fast charge at the event time and a quiet copy gives the drift under it
xcharged in csa_out bias_en reset clamp range_q vdd csa_block
xdetector in 0 fast_detector q=@CHARGE@ start=@EVENT@
xquiet quiet_in quiet_out bias_en reset clamp range_q vdd csa_block
cquiet_in quiet_in 0 10p

* Controls, active with reset open and the clamp closed for the operating
* points; the transient takes the bench's sequence
vbias_en bias_en_level 0 pwl(0 {vdd} 1 {vdd})
xbias_en bias_en_level bias_en vdd 0 control_buffer
vreset reset_level 0 pwl(0 0 1 0)
xreset reset_level reset vdd 0 control_buffer
vclamp clamp_level 0 pwl(0 {vdd} 1 {vdd})
xclamp clamp_level clamp vdd 0 control_buffer
vrange range_level 0 pwl(0 @RANGE@ 1 @RANGE@)
xrange range_level range_q vdd 0 control_buffer

.control
set num_threads=1

* Settled output in each range, active with the clamp closed
echo "csa: operating points"
op
let out_this = v(quiet_out)
echo "out_this = $&out_this"
alter @vrange[pwl] = [ 0 @OTHER@ 1 @OTHER@ ]
op
let out_other = v(quiet_out)
echo "out_other = $&out_other"

* Wake, charge and range change
echo "csa: transient"
alter @vbias_en[pwl] = [ @BIAS_EN_PWL@ ]
alter @vreset[pwl] = [ @RESET_PWL@ ]
alter @vclamp[pwl] = [ @CLAMP_PWL@ ]
alter @vrange[pwl] = [ @RANGE_PWL@ ]
save v(csa_out) v(quiet_out)
tran 5n 110u 0 20n
linearize v(csa_out) v(quiet_out)
wrdata @OUTPUT@ v(csa_out) v(quiet_out)
.endc
.end
