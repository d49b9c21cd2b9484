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
save v(in) v(out) v(xcsa.clamp_source)

echo "running two charges"
tran 2n 50u 0 10n
meas tran base_first avg v(out) from=9u to=9.99u
meas tran low_first min v(out) from=10u to=11u
meas tran base_second avg v(out) from=29u to=29.99u
meas tran low_second min v(out) from=30u to=31u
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
echo "clamp_before_v = $&clamp_before"
echo "clamp_after_v = $&clamp_after"
.endc
.end
