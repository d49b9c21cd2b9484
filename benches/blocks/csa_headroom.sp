CSA headroom in the channel at ss_cold, bottom of a 200 fC solid-state swing
.param mc_mm_switch=0
.param mc_pr_switch=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
* ss devices with high resistors and capacitors, as the ss_cold corner
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp -20
.param vdd=1.7
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/csa.spice
.include ../../build/xschem/deconv.spice
.include ../../build/xschem/shaper.spice
.include ../../build/xschem/trackhold.spice
.include ../../netlist/laidecon.spice
.include ../../netlist/wireload.spice
.include ../../benches/include/controls.spice

* channel with its own bias, active, solid-state range
vdd vdd 0 {vdd}
xchannel in out hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
cdet in 0 10p
idc 0 in dc 0
xbias_en bias_en vdd 0 control_level level={vdd}
xreset reset vdd 0 control_level level=0
xclamp clamp vdd 0 control_level level=0
xrange range_q vdd 0 control_level level={vdd}
xhold hold vdd 0 control_level level=0
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

* The filter's summing node has no DC path of its own; 10 GOhm stands for the clamped charge.
rhold xchannel.deconv_out xchannel.xdeconv.sum 10g

.control
set num_threads=1

echo "running operating point"
op
let out_dc = v(xchannel.csa_out)
set out_dc = "$&out_dc"

* A DC input current stands for the bottom of the swing. It is scaled once so out falls by
* 500 mV, the full 200 fC step on 0.4 pF.
echo "running headroom point"
alter idc dc = 20n
op
let iswing = 20n * 0.5 / ($out_dc - v(xchannel.csa_out))
alter idc dc = $&iswing
op

* Vds - Vdsat of each signal-path device, in mV
let swing_mv = 1000 * ($out_dc - v(xchannel.csa_out))
let margin_m1_mv = 1000 * (abs(@m.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_m2_mv = 1000 * (abs(@m.xchannel.xcsa.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xcsa.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_m3_mv = 1000 * (abs(@m.xchannel.xcsa.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xcsa.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_m4_mv = 1000 * (abs(@m.xchannel.xcsa.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchannel.xcsa.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_m19_mv = 1000 * (abs(@m.xchannel.xcsa.xm19.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xcsa.xm19.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_m20_mv = 1000 * (abs(@m.xchannel.xcsa.xm20.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xcsa.xm20.msky130_fd_pr__nfet_01v8[vdsat]))
let margins = vector(6)
let margins[0] = margin_m1_mv
let margins[1] = margin_m2_mv
let margins[2] = margin_m3_mv
let margins[3] = margin_m4_mv
let margins[4] = margin_m19_mv
let margins[5] = margin_m20_mv
let headroom_mv = vecmin(margins)
let in_v = v(in)
let fold_v = v(xchannel.xcsa.fold)
let out_v = v(xchannel.csa_out)

echo "results"
echo "out_dc = $out_dc"
echo "swing_mv = $&swing_mv"
echo "in_v = $&in_v"
echo "fold_v = $&fold_v"
echo "out_v = $&out_v"
echo "margin_m1_mv = $&margin_m1_mv"
echo "margin_m2_mv = $&margin_m2_mv"
echo "margin_m3_mv = $&margin_m3_mv"
echo "margin_m4_mv = $&margin_m4_mv"
echo "margin_m19_mv = $&margin_m19_mv"
echo "margin_m20_mv = $&margin_m20_mv"
echo "headroom_mv = $&headroom_mv"
.endc
.end
