* CSA margins at the settled DC and at the bottom of full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/bias.spice
.include ../../build/xschem/csa.spice
.include ../../build/xschem/deconv.spice
.include ../../build/xschem/shaper.spice
.include ../../build/xschem/trackhold.spice
.include $ROOT/netlist/laidecon.spice
.include $ROOT/netlist/wireload.spice
.include $ROOT/benches/include/controls.spice

vdd vdd 0 {vdd}

* Gas and solid-state channels, active, reset open
xgas in_gas out_gas hold bias_en reset clamp range_gas tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
cdet_gas in_gas 0 10p
idc_gas 0 in_gas dc 0
xsi in_si out_si hold bias_en reset clamp range_si tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
cdet_si in_si 0 10p
idc_si 0 in_si dc 0
cload_gas out_gas 0 2p
cload_si out_si 0 2p
xbias_en bias_en vdd 0 control_level level={vdd}
xreset reset vdd 0 control_level level=0
xclamp clamp vdd 0 control_level level=0
xhold hold vdd 0 control_level level=0
xrange_gas range_gas vdd 0 control_level level=0
xrange_si range_si vdd 0 control_level level={vdd}
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

* The filter's summing node has no DC path of its own; 10 GOhm stands for the clamped charge.
rhold_gas xgas.deconv_out xgas.xdeconv.sum 10g
rhold_si xsi.deconv_out xsi.xdeconv.sum 10g

* One Cf unit alone, to read the corner's capacitance
xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
vunit unit_top 0 dc 0 ac 1

.control
set num_threads=1

* Read one Cf unit at 1 MHz
ac lin 1 1meg 1meg
let unit_f = abs(i(vunit))/(2*pi*1e6)
set unit_f = "$&unit_f"
destroy all

* Settled DC
echo "running settled operating point"
op
let dc_gas = v(xgas.csa_out)
let dc_si = v(xsi.csa_out)
set dc_gas = "$&dc_gas"
set dc_si = "$&dc_si"
let base_in = v(in_gas)
let m1_dc = 1000*(abs(@m.xgas.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgas.xcsa.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let m2_dc = 1000*(abs(@m.xgas.xcsa.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgas.xcsa.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
let m3_dc = 1000*(abs(@m.xgas.xcsa.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgas.xcsa.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
let m4_dc = 1000*(abs(@m.xgas.xcsa.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgas.xcsa.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
let s4_dc = 1000*(abs(@m.xsi.xcsa.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsi.xcsa.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
let dc_margins = vector(5)
let dc_margins[0] = m1_dc
let dc_margins[1] = m2_dc
let dc_margins[2] = m3_dc
let dc_margins[3] = m4_dc
let dc_margins[4] = s4_dc
let dc_margin_mv = vecmin(dc_margins)
set dc_margin_mv = "$&dc_margin_mv"
set m1_dc = "$&m1_dc"
set m2_dc = "$&m2_dc"
set m3_dc = "$&m3_dc"
set m4_dc = "$&m4_dc"
set s4_dc = "$&s4_dc"

* Full-scale swings on this corner's Cf: 100 fC gas, and 200 fC solid-state on the 10% tail
* that a charge 20 us earlier leaves with tau_f 10 us at the longest.
let swing_gas = 100e-15/$unit_f
let swing_si = 1.1*200e-15/(2*$unit_f)
set swing_gas = "$&swing_gas"
set swing_si = "$&swing_si"

* Scale one DC input current per range so out falls by its swing, as at the bottom of an event
echo "running swing points"
alter idc_gas dc = 10n
alter idc_si dc = 10n
op
let scale_gas = $swing_gas/($dc_gas - v(xgas.csa_out))
let scale_si = $swing_si/($dc_si - v(xsi.csa_out))
let i_gas = 10n*scale_gas
let i_si = 10n*scale_si
alter idc_gas dc = $&i_gas
alter idc_si dc = $&i_si
op
let fall_gas = 1000*($dc_gas - v(xgas.csa_out))
let fall_si = 1000*($dc_si - v(xsi.csa_out))
let swing_margins = vector(8)
let swing_margins[0] = abs(@m.xgas.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgas.xcsa.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let swing_margins[1] = abs(@m.xgas.xcsa.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgas.xcsa.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let swing_margins[2] = abs(@m.xgas.xcsa.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgas.xcsa.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let swing_margins[3] = abs(@m.xgas.xcsa.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgas.xcsa.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let swing_margins[4] = abs(@m.xsi.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsi.xcsa.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let swing_margins[5] = abs(@m.xsi.xcsa.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsi.xcsa.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let swing_margins[6] = abs(@m.xsi.xcsa.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsi.xcsa.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let swing_margins[7] = abs(@m.xsi.xcsa.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsi.xcsa.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let swing_margin_mv = 1000*vecmin(swing_margins)
let m3_si_mv = 1000*swing_margins[6]
let m2_si_mv = 1000*swing_margins[5]
let fold_si = v(xsi.xcsa.fold)

echo "results"
let unit_ff = $unit_f*1e15
echo "cf_unit_ff = $&unit_ff"
echo "out_dc_gas = $dc_gas"
echo "out_dc_si = $dc_si"
echo "margin_m1_dc_mv = $m1_dc"
echo "margin_m2_dc_mv = $m2_dc"
echo "margin_m3_dc_mv = $m3_dc"
echo "margin_m4_dc_mv = $m4_dc"
echo "margin_m4_si_dc_mv = $s4_dc"
echo "fall_gas_mv = $&fall_gas"
echo "fall_si_mv = $&fall_si"
echo "fold_si = $&fold_si"
echo "margin_m2_si_mv = $&m2_si_mv"
echo "margin_m3_si_mv = $&m3_si_mv"
echo "dc_margin_mv = $dc_margin_mv"
echo "swing_margin_mv = $&swing_margin_mv"
.endc
.end
