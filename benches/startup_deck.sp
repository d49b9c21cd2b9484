* laidecon reference start-up
.include @HEADER@
.include @NETLIST@

* Bias cell without its kick device
@COPY@

* Load each bias output as the blocks do
.subckt bias_load ib_csa ib_fb ib_pz ib_dec ib_sh ib_th vdd
xcsa ib_csa ib_csa vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb ib_fb ib_fb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpz ib_pz ib_pz vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec ib_dec ib_dec vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh ib_sh ib_sh vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xth ib_th ib_th vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* One reference for each start-up case
.subckt reference_case vdd bias_en sense
xbias bias_en ib_csa ib_fb ib_pz ib_dec ib_sh ib_th vref_dec vref_sh vdd 0 bias
vsense ib_csa sense 0
xload sense ib_fb ib_pz ib_dec ib_sh ib_th vdd bias_load
.ends

* The same without a start-up path, for the settled value
.subckt reference_without_start vdd bias_en sense
xbias bias_en ib_csa ib_fb ib_pz ib_dec ib_sh ib_th vref_dec vref_sh vdd 0 bias_without_start
vsense ib_csa sense 0
xload sense ib_fb ib_pz ib_dec ib_sh ib_th vdd bias_load
.ends

* Ramp vdd in 1 us and in 1 ms with bias_en tied to vdd
vfast vdd_fast 0 pwl(0 0 1u {vdd})
xfast vdd_fast vdd_fast sense_fast reference_case
vslow vdd_slow 0 pwl(0 0 1m {vdd})
xslow vdd_slow vdd_slow sense_slow reference_case

* Toggle bias_en at full vdd
vtoggle vdd_toggle 0 {vdd}
ven en_toggle 0 pwl(0 {vdd} 0.2m {vdd} 0.201m 0 0.4m 0 0.401m {vdd})
xtoggle vdd_toggle en_toggle sense_toggle reference_case

* Force the started state for the settled value
vforced vdd_forced 0 {vdd}
xforced vdd_forced vdd_forced sense_forced reference_without_start
.ic v(xforced.xbias.nbias)=0.6 v(xforced.xbias.pbias)=1.2

.control
set num_threads=1
save i(v.xfast.vsense) i(v.xslow.vsense) i(v.xtoggle.vsense) i(v.xforced.vsense)
save @m.xfast.xbias.xmkick.msky130_fd_pr__nfet_01v8[id]
save @m.xslow.xbias.xmkick.msky130_fd_pr__nfet_01v8[id]
save @m.xtoggle.xbias.xmkick.msky130_fd_pr__nfet_01v8[id]
tran 0.5u 1.1m
meas tran i_fast find i(v.xfast.vsense) at=1.09m
meas tran i_slow find i(v.xslow.vsense) at=1.09m
meas tran i_toggle find i(v.xtoggle.vsense) at=1.09m
meas tran i_forced find i(v.xforced.vsense) at=1.09m
meas tran kick_fast find @m.xfast.xbias.xmkick.msky130_fd_pr__nfet_01v8[id] at=1.09m
meas tran kick_slow find @m.xslow.xbias.xmkick.msky130_fd_pr__nfet_01v8[id] at=1.09m
meas tran kick_toggle find @m.xtoggle.xbias.xmkick.msky130_fd_pr__nfet_01v8[id] at=1.09m
.endc
.end
