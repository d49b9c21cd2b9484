deconv block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/deconv.spice

* Lower gmin so that junction shunts do not pull the floating summing node.
.option num_threads=1 gmin=1e-15

* supplies, bias and reference
vdd vdd 0 1.8
vss vss 0 0
vref vref_dec 0 0.7
iib ib_dec 0 5u

* CSA stand-in: 1.3 V DC, 3 kOhm output impedance, 5 ns edges
vsrc src 0 dc 1.3 ac 0 pulse(1.3 1.05 10u 5n 5n 1 2)
rsrc src in 3k

* clamp falls at 2 us, bypass held low
vclamp clamp 0 pwl(0 1.8 2u 1.8 2.002u 0)
vbypass bypass 0 0

xdut in out clamp bypass ib_dec vref_dec vdd vss deconv
cload out 0 2p

* The pseudo-resistor conducts less than SPICE's gmin, so 10 GOhm across it
* (10 ms with the feedback capacitors) gives the unclamped operating point.
rleak out xdut.sum 10G

* probe current into out for the feedback factor
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
echo "deconv_tb: transient, clamp release and -250 mV step"
save all @m.xdut.xmt1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt1a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmt1b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt1b.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmt2a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt2a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmt2b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt2b.msky130_fd_pr__nfet_01v8[vdsat]
tran 1n 12u
set plot_clamp = $curplot
meas tran out_ref find v(out) at=1.9u
meas tran idd_avg avg i(vdd) from=4u to=9u
meas tran out_hi max v(out) from=4u to=9.9u
meas tran out_lo min v(out) from=4u to=9.9u
meas tran out_pre find v(out) at=9.99u
meas tran out_step find v(out) at=11u
let clamp_dev = max(abs(out_hi - out_ref), abs(out_lo - out_ref))
let clamp_err_mv = 1000 * clamp_dev
let step_out_mv = 1000 * (out_step - out_pre)
let idd_ua = -1e6 * idd_avg
meas tran pg_clamped find v(xdut.pg) at=1.9u
meas tran ib_clamped find v(ib_dec) at=1.9u
let pg_offset_mv = 1000 * (pg_clamped - ib_clamped)

* Smallest Vds over Vdsat of the OTA-C tails through the step
let margin_t1a = @m.xdut.xmt1a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt1a.msky130_fd_pr__nfet_01v8[vdsat]
let margin_t1b = @m.xdut.xmt1b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt1b.msky130_fd_pr__nfet_01v8[vdsat]
let margin_t2a = @m.xdut.xmt2a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt2a.msky130_fd_pr__nfet_01v8[vdsat]
let margin_t2b = @m.xdut.xmt2b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt2b.msky130_fd_pr__nfet_01v8[vdsat]
meas tran min_t1a min margin_t1a from=4u to=12u
meas tran min_t1b min margin_t1b from=4u to=12u
meas tran min_t2a min margin_t2a from=4u to=12u
meas tran min_t2b min margin_t2b from=4u to=12u
let margins = vector(4)
let margins[0] = min_t1a
let margins[1] = min_t1b
let margins[2] = min_t2a
let margins[3] = min_t2b
let tail_margin_mv = 1000 * vecmin(margins)

echo "deconv_tb: transient, -500 mV step in bypass"
alter vbypass dc = 1.8
alter vclamp pwl = [ 0 1.8 1u 1.8 1.002u 0 ]
alter vsrc pulse = [ 1.3 0.8 3u 5n 5n 1 2 ]
tran 0.2n 3.4u
set plot_step = $curplot
meas tran byp_pre find v(out) at=2.99u
meas tran byp_end find v(out) at=3.4u
meas tran byp_min min v(out) from=3u to=3.1u
let byp_tol = 0.01 * abs(byp_end - byp_pre)
let byp_err = abs(v(out) - byp_end)
meas tran byp_settle when byp_err=byp_tol cross=last from=3u to=3.4u
let step_bypass_ns = 1e9 * (byp_settle - 3u)
let kick_mv = 1000 * (byp_pre - byp_min)
alter vsrc pulse = [ 1.3 1.05 10u 5n 5n 1 2 ]
alter vbypass dc = 0

echo "deconv_tb: operating point, normal mode"
alter vclamp pwl = [ 0 0 1 0 ]
op
set plot_op = $curplot
let out_dc = v(out)

echo "deconv_tb: closed-loop and lowpass response"
alter vsrc acmag = 1
ac dec 40 100 200meg
set plot_ac_norm = $curplot
let gain_out = mag(v(out))
meas ac gain_hf find gain_out at=20meg
meas ac gain_dc find gain_out at=1k
let out_ideal = -(26 * v(in) + 5 * v(xdut.k1) + 9 * v(xdut.k2)) / 12
let closed_err = mag(v(out) / out_ideal)
meas ac f3db when closed_err=0.7071 fall=1
let bw_mhz = f3db / 1e6
let lp1_db = vdb(xdut.lp1) - vdb(out)
let lp2_db = vdb(xdut.lp2) - vdb(out)
meas ac f1 when lp1_db=-3.0103 fall=1
meas ac f2 when lp2_db=-3.0103 fall=1
let t1_us = 1e6 / (2 * pi * f1)
let t2_us = 1e6 / (2 * pi * f2)
let loop1 = v(xdut.lp1) / (v(out) - v(xdut.lp1))
let loop2 = v(xdut.lp2) / (v(out) - v(xdut.lp2))
let loop1_mag = mag(loop1)
let loop2_mag = mag(loop2)
let loop1_deg = 180 / pi * cph(loop1)
let loop2_deg = 180 / pi * cph(loop2)
meas ac fu1 when loop1_mag=1 fall=1
meas ac fu2 when loop2_mag=1 fall=1
meas ac ph1 find loop1_deg at=fu1
meas ac ph2 find loop2_deg at=fu2
let pm_ota1_deg = 180 + ph1
let pm_ota2_deg = 180 + ph2
let gain_ota = -v(out) / v(xdut.sum)
alter vsrc acmag = 0
alter iprobe acmag = 1e-6
ac dec 40 100 200meg
set plot_loop_norm = $curplot
let loop_sum = {$plot_ac_norm}.gain_ota * v(xdut.sum) / v(out)
let loop_mag = mag(loop_sum)
let loop_deg = 180 / pi * cph(loop_sum)
meas ac fu when loop_mag=1 fall=1
meas ac ph find loop_deg at=fu
let pm_sum_deg = 180 + ph
alter iprobe acmag = 0

echo "deconv_tb: bypass"
alter vbypass dc = 1.8
alter vsrc acmag = 1
ac dec 40 100 200meg
set plot_ac_bypass = $curplot
let gain_out = mag(v(out))
meas ac gain_bypass find gain_out at=100k
let out_ideal = -v(in)
let closed_err = mag(v(out) / out_ideal)
meas ac f3db when closed_err=0.7071 fall=1
let bw_bypass_mhz = f3db / 1e6
let gain_ota = -v(out) / v(xdut.sum)
alter vsrc acmag = 0
alter iprobe acmag = 1e-6
ac dec 40 100 200meg
set plot_loop_bypass = $curplot
let loop_sum = {$plot_ac_bypass}.gain_ota * v(xdut.sum) / v(out)
let loop_mag = mag(loop_sum)
let loop_deg = 180 / pi * cph(loop_sum)
meas ac fu when loop_mag=1 fall=1
meas ac ph find loop_deg at=fu
let pm_bypass_deg = 180 + ph
alter iprobe acmag = 0
alter vbypass dc = 0

echo "deconv_tb: clamp"
alter vclamp pwl = [ 0 1.8 1 1.8 ]
alter vsrc acmag = 1
ac dec 40 100 200meg
set plot_ac_clamp = $curplot
let gain_ota = -v(out) / v(xdut.sum)
alter vsrc acmag = 0
alter iprobe acmag = 1e-6
ac dec 40 100 200meg
set plot_loop_clamp = $curplot
let loop_sum = {$plot_ac_clamp}.gain_ota * v(xdut.sum) / v(out)
let loop_mag = mag(loop_sum)
let loop_deg = 180 / pi * cph(loop_sum)
meas ac fu when loop_mag=1 fall=1
meas ac ph find loop_deg at=fu
let pm_clamp_deg = 180 + ph

echo "deconv_tb: results"
setplot new
let out_dc = {$plot_op}.out_dc
let idd_ua = {$plot_clamp}.idd_ua
let gain_hf = {$plot_ac_norm}.gain_hf
let gain_dc = {$plot_ac_norm}.gain_dc
let bw_mhz = {$plot_ac_norm}.bw_mhz
let t1_us = {$plot_ac_norm}.t1_us
let t2_us = {$plot_ac_norm}.t2_us
let gain_bypass = {$plot_ac_bypass}.gain_bypass
let bw_bypass_mhz = {$plot_ac_bypass}.bw_bypass_mhz
let clamp_err_mv = {$plot_clamp}.clamp_err_mv
let pm_sum_deg = {$plot_loop_norm}.pm_sum_deg
let pm_bypass_deg = {$plot_loop_bypass}.pm_bypass_deg
let pm_clamp_deg = {$plot_loop_clamp}.pm_clamp_deg
let pm_ota1_deg = {$plot_ac_norm}.pm_ota1_deg
let pm_ota2_deg = {$plot_ac_norm}.pm_ota2_deg
let step_out_mv = {$plot_clamp}.step_out_mv
let pg_offset_mv = {$plot_clamp}.pg_offset_mv
let tail_margin_mv = {$plot_clamp}.tail_margin_mv
let step_bypass_ns = {$plot_step}.step_bypass_ns
let kick_mv = {$plot_step}.kick_mv
print out_dc idd_ua gain_hf gain_dc bw_mhz t1_us t2_us gain_bypass bw_bypass_mhz
print clamp_err_mv pm_sum_deg pm_bypass_deg pm_clamp_deg pm_ota1_deg pm_ota2_deg
print step_out_mv step_bypass_ns kick_mv pg_offset_mv tail_margin_mv
.endc
.end
