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

* detector and loads
cdet in 0 10p
iq 0 in pwl(0 0 10u 0 10.001u 0 10.002u 1 10.004u 1 10.005u 0)
idc 0 in 0
cout out 0 2p

xcsa in out reset range_q ib_csa ib_fb vdd vss csa

.control
set num_threads=1
save v(in) v(out) i(vdd)

echo "running operating point"
op
let in_dc = v(in)
let out_dc = v(out)
set in_dc = "$&in_dc"
set out_dc = "$&out_dc"


* Headroom is taken at a DC input current that lowers out by 500 mV, so every signal-path device
* sits where the bottom of a full-scale gas swing puts it. It is the smallest Vds - Vdsat in mV.
echo "running headroom point"
let iswing = 0.5/50e6
alter idc dc = $&iswing
op
let m1 = abs(@m.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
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

alter idc dc = 0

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
alter vrng dc = 1.8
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

echo "results"
echo "in_dc = $in_dc"
echo "out_dc = $out_dc"
echo "idd_ua = $idd_ua"
echo "step_gas_mv = $step_gas_mv"
print step_si_mv
echo "tau_gas_us = $tau_gas_us"
print tau_si_us
echo "reset_err_mv = $reset_err_mv"
print reset_err_si_mv
echo "headroom_mv = $headroom_mv"
echo "headroom_swing_mv = $swing_mv"

.endc
.end
