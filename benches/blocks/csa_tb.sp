CSA block testbench: operating point, charge steps, decay, reset release
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/csa.spice
.param supply=1.8
.temp 27

* supplies and bias sinks
vdd vdd 0 {supply}
vss vss 0 0
ics ib_csa 0 10u
ifb ib_fb 0 2u

* controls with 2 ns edges
vrst reset 0 pulse(0 {supply} 1u 2n 2n 2u 1)
vrng range_q 0 0
ven bias_en 0 {supply}

* detector and loads
cdet in 0 10p
iq 0 in dc 0 ac 1 pwl(0 0 10u 0 10.001u 0 10.002u 1 10.004u 1 10.005u 0)
idc 0 in 0
cout out 0 2p

xcsa in out reset range_q bias_en ib_csa ib_fb vdd vss csa

* weight the output with an ideal CR-RC2, tau 100 ns
* Keep these resistors noiseless so that only the amplifier's noise is weighed.
eweight1 weight1 0 out 0 1
cdiff weight1 diff 1p
rdiff diff 0 100k noisy=0
eweight2 weight2 0 diff 0 1
rint1 weight2 int1 100k noisy=0
cint1 int1 0 1p
eweight3 weight3 0 int1 0 1
rint2 weight3 wout 100k noisy=0
cint2 wout 0 1p

.control
set num_threads=1
save v(in) v(out) v(wout) v(vdd) i(vdd)

echo "running operating point"
op
let in_dc = v(in)
let out_dc = v(out)
let supply_v = v(vdd)
set supply_v = "$&supply_v"
set in_dc = "$&in_dc"
set out_dc = "$&out_dc"


* Headroom is taken in the solid-state range at a DC input current that lowers out by 500 mV, so
* every signal-path device sits where the bottom of a 200 fC swing puts it. It is the smallest
* Vds - Vdsat in mV.
echo "running headroom point"
alter vrng dc = $supply_v
let iswing = 0.5/25e6
alter idc dc = $&iswing
op

* scale the current once, so the swing is 500 mV whatever the corner's feedback resistance
let iswing = 0.5 / 25e6 * 0.5 / ($out_dc - v(out))
alter idc dc = $&iswing
op
let m1 = abs(@m.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcsa.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let m2 = abs(@m.xcsa.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcsa.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let m3 = abs(@m.xcsa.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcsa.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let m4 = abs(@m.xcsa.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcsa.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let m19 = abs(@m.xcsa.xm19.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcsa.xm19.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m20 = abs(@m.xcsa.xm20.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcsa.xm20.msky130_fd_pr__nfet_01v8[vdsat])
let swing_mv = ($out_dc - v(out)) * 1000
let margins = vector(6)
let margins[0] = m1
let margins[1] = m2
let margins[2] = m3
let margins[3] = m4
let margins[4] = m19
let margins[5] = m20
let headroom = 1000 * vecmin(margins)
set headroom_mv = "$&headroom"
set swing_mv = "$&swing_mv"
let margin_m1_mv = 1000 * m1
let margin_m2_mv = 1000 * m2
let margin_m3_mv = 1000 * m3
let margin_m4_mv = 1000 * m4
let margin_m19_mv = 1000 * m19
let margin_m20_mv = 1000 * m20
set margin_m1_mv = "$&margin_m1_mv"
set margin_m2_mv = "$&margin_m2_mv"
set margin_m3_mv = "$&margin_m3_mv"
set margin_m4_mv = "$&margin_m4_mv"
set margin_m19_mv = "$&margin_m19_mv"
set margin_m20_mv = "$&margin_m20_mv"

alter idc dc = 0
alter vrng dc = 0

* gas range
echo "running gas transient"
let ipk = 50f / 4n
alter @iq[pwl] = [ 0 0 10u 0 10.001u $&ipk 10.004u $&ipk 10.005u 0 ]
tran 2n 22u 0 20n
meas tran idd_a avg i(vdd) from=8u to=9.9u
meas tran reset_out find v(out) at=5u
meas tran base_gas find v(out) at=9.9u
meas tran peak_gas find v(out) at=10.3u
meas tran tail1_gas find v(out) at=11u
meas tran tail2_gas find v(out) at=21u
meas tran wbase find v(wout) at=9.9u
meas tran wpeak min v(wout) from=10u to=11u
let weight_peak = wbase - wpeak
set weight_peak = "$&weight_peak"
let idd_ua = -idd_a * 1e6
set idd_ua = "$&idd_ua"

let reset_err_mv = (reset_out - $out_dc) * 1000
let step_gas_mv = (base_gas - peak_gas) * 1000
let tau_gas_us = 10 / ln((base_gas - tail1_gas) / (base_gas - tail2_gas))
set step_gas_mv = "$&step_gas_mv"
set tau_gas_us = "$&tau_gas_us"
set reset_err_mv = "$&reset_err_mv"


* solid-state range
echo "running solid-state transient"
alter vrng dc = $supply_v
let ipk = 100f / 4n
alter @iq[pwl] = [ 0 0 10u 0 10.001u $&ipk 10.004u $&ipk 10.005u 0 ]
tran 2n 22u 0 20n
meas tran reset_out_si find v(out) at=5u
meas tran base_si find v(out) at=9.9u
meas tran peak_si find v(out) at=10.3u
meas tran tail1_si find v(out) at=11u
meas tran tail2_si find v(out) at=21u
let step_si_mv = (base_si - peak_si) * 1000
let tau_si_us = 10 / ln((base_si - tail1_si) / (base_si - tail2_si))
let reset_err_si_mv = (reset_out_si - base_si) * 1000
set step_si_mv = "$&step_si_mv"
set tau_si_us = "$&tau_si_us"
set reset_err_si_mv = "$&reset_err_si_mv"

* integrate the weighted noise, gas range
echo "running noise"
alter vrng dc = 0
alter vrst dc = 0
alter @iq[pwl] = [ 0 0 1 0 ]
* Clear the save list first, because ngspice keeps no noise data under it.
delete all
noise v(wout) iq dec 20 1k 100meg 1
let electrons = 50f / 1.602e-19
let peak_per_e = $weight_peak / electrons
let enc_e = onoise_total / peak_per_e
* sum the feedback network, R1 and M10 to M28
let divider_sq = onoise_total_r.xcsa.xr1.x0.rbody^2 + onoise_total_r.xcsa.xr1.x0.rhead^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm10.msky130_fd_pr__pfet_01v8^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm11.msky130_fd_pr__pfet_01v8^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm12.msky130_fd_pr__pfet_01v8^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm25.msky130_fd_pr__pfet_01v8_lvt^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm26.msky130_fd_pr__pfet_01v8_lvt^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm27.msky130_fd_pr__pfet_01v8_lvt^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm28.msky130_fd_pr__pfet_01v8_lvt^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm14.msky130_fd_pr__pfet_01v8_lvt^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm15.msky130_fd_pr__pfet_01v8_lvt^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm17.msky130_fd_pr__pfet_01v8^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm19.msky130_fd_pr__pfet_01v8_lvt^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm21.msky130_fd_pr__pfet_01v8_lvt^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm23.msky130_fd_pr__pfet_01v8_lvt^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm13.msky130_fd_pr__nfet_01v8^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm16.msky130_fd_pr__nfet_01v8^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm18.msky130_fd_pr__nfet_01v8^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm20.msky130_fd_pr__nfet_01v8^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm22.msky130_fd_pr__nfet_01v8^2
let divider_sq = divider_sq + onoise_total.m.xcsa.xm24.msky130_fd_pr__nfet_01v8^2
let enc_divider_e = sqrt(divider_sq) / peak_per_e
let enc_input_e = onoise_total.m.xcsa.xm1.msky130_fd_pr__pfet_01v8 / peak_per_e
set enc_e = "$&enc_e"
set enc_divider_e = "$&enc_divider_e"
set enc_input_e = "$&enc_input_e"
let weight_peak_mv = $weight_peak * 1000
set weight_peak_mv = "$&weight_peak_mv"

echo "results"
echo "in_dc = $in_dc"
echo "out_dc = $out_dc"
echo "idd_ua = $idd_ua"
echo "step_gas_mv = $step_gas_mv"
echo "step_si_mv = $step_si_mv"
echo "tau_gas_us = $tau_gas_us"
echo "tau_si_us = $tau_si_us"
echo "reset_err_mv = $reset_err_mv"
echo "reset_err_si_mv = $reset_err_si_mv"
echo "headroom_mv = $headroom_mv"
echo "headroom_swing_mv = $swing_mv"
echo "margin_m1_mv = $margin_m1_mv"
echo "margin_m2_mv = $margin_m2_mv"
echo "margin_m3_mv = $margin_m3_mv"
echo "margin_m4_mv = $margin_m4_mv"
echo "margin_m19_mv = $margin_m19_mv"
echo "margin_m20_mv = $margin_m20_mv"
echo "weight_peak_mv = $weight_peak_mv"
echo "enc_e = $enc_e"
echo "enc_divider_e = $enc_divider_e"
echo "enc_input_e = $enc_input_e"

.endc
.end
