* laidecon estimated wire loads

* Estimate metal capacitance per net
*
* About 0.1 fF per um of minimum-width metal 2 over substrate, for the
* route lengths of a channel about 400 um long. The signal nets between
* blocks get their route, bias and control nets a share of the floor plan.
* The deconvolution filter's own wiring comes from its extracted layout.
.subckt wireload in csa_out deconv_out shaper_out out ib_csa ib_fb ib_pz ib_dec ib_sh ib_th
+ vref_dec vref_sh hold bias_en reset clamp range_q vss
cin in vss 20f
ccsa csa_out vss 15f
cdeconv deconv_out vss 15f
cshaper shaper_out vss 15f
cout out vss 10f
cib_csa ib_csa vss 20f
cib_fb ib_fb vss 20f
cib_pz ib_pz vss 30f
cib_dec ib_dec vss 25f
cib_sh ib_sh vss 30f
cib_th ib_th vss 40f
cvref_dec vref_dec vss 25f
cvref_sh vref_sh vss 30f
chold hold vss 10f
cbias_en bias_en vss 10f
creset reset vss 20f
cclamp clamp vss 25f
crange range_q vss 30f
.ends
