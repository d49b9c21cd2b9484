CSA reset clamp: two full-scale charges after reset, solid-state range, ff_hot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../build/xschem/csa.spice
.param supply=1.9
.temp 85

* supplies and bias sinks
vdd vdd 0 {supply}
vss vss 0 0
ics ib_csa 0 10u
ifb ib_fb 0 2u

* controls: reset until 3 us, solid-state range, bias on
vrst reset 0 pwl(0 {supply} 3u {supply} 3.002u 0)
vrng range_q 0 {supply}
ven bias_en 0 {supply}

* two 200 fC charges in 4 ns, 20 us apart
cdet in 0 10p
iq 0 in pwl(0 0 10u 0 10.001u 50u 10.004u 50u 10.005u 0 30u 0 30.001u 50u 30.004u 50u 30.005u 0)
cout out 0 2p

xcsa in out reset range_q bias_en ib_csa ib_fb vdd vss csa

.control
set num_threads=1
save v(in) v(out) v(xcsa.clamp_source) @m.xcsa.xm53.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcsa.xm83.msky130_fd_pr__pfet_01v8_lvt[id]

echo "running two charges"
tran 2n 50u 0 10n
meas tran early_first find v(out) at=9u
meas tran late_first find v(out) at=9.99u
meas tran low_first min v(out) from=10u to=11u
meas tran at_first when v(out)=low_first+1m fall=1 from=10u
meas tran early_second find v(out) at=29u
meas tran late_second find v(out) at=29.99u
meas tran low_second min v(out) from=30u to=31u
meas tran at_second when v(out)=low_second+1m fall=1 from=30u

* Carry each baseline, with the slope of the tail before it, to its peak, because the first
* charge's 10 us decay is still moving when the second one comes.
let base_first = late_first + (late_first - early_first) * (at_first - 9.99u) / 0.99u
let base_second = late_second + (late_second - early_second) * (at_second - 29.99u) / 0.99u
* charge that leaves in through the clamp switch while reset is low
let clamp_current = @m.xcsa.xm53.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcsa.xm83.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran clamp_charge integ clamp_current from=9u to=49u
meas tran clamp_before find v(xcsa.clamp_source) at=9.99u
meas tran clamp_after find v(xcsa.clamp_source) at=49u

* A 200 fC charge on 0.4 pF should move out by 500 mV
let step_first_mv = 1000 * (base_first - low_first)
let step_second_mv = 1000 * (base_second - low_second)
let first_err_pct = 100 * (step_first_mv - 500) / 500
let second_err_pct = 100 * (step_second_mv - 500) / 500
let pair_diff_pct = 100 * (step_second_mv - step_first_mv) / step_second_mv

echo "results"
echo "step_first_mv = $&step_first_mv"
echo "step_second_mv = $&step_second_mv"
echo "first_err_pct = $&first_err_pct"
echo "second_err_pct = $&second_err_pct"
echo "pair_diff_pct = $&pair_diff_pct"
let clamp_charge_fc = 1e15 * clamp_charge
echo "clamp_charge_fc = $&clamp_charge_fc"
echo "clamp_before_v = $&clamp_before"
echo "clamp_after_v = $&clamp_after"
.endc
.end
