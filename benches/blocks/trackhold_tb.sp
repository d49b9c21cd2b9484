trackhold block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/trackhold.spice
.include $ROOT/netlist/laidecon.spice

vdd vdd 0 {vdd}
vhold hold_level 0 pwl(0 0 2.2u 0 2.2001u {vdd})

* Model the shaper output as a CR-RC2 pulse through 1 kOhm
* The pulse starts 40 ns after the event and peaks at 250 ns, as the solid-state
* pulse does at ss_cold, so the hold at 200 ns reads its steep rising edge.
.param start=2.04u tau=105n
.func pulse(amplitude) {amplitude*(time > start ? pow((time-start)/tau, 2)*exp(2 - (time-start)/tau)/4 : 0)}

* Give each track-and-hold its own hold buffer, source resistance, bias and load
.subckt held_channel src out hold_level vdd
rsource src in 1k
xbuffer hold_level hold vdd 0 control_buffer
xdut in out hold vdd ib_th vdd 0 trackhold
ith ib_th 0 5u
cload out 0 2p
.ends

* Pulse 0.15, 0.3 and 0.6 V above three baselines, hold 160 ns into the rise
blow0 src_low0 0 v = 0.3
blow1 src_low1 0 v = 0.3 + pulse(0.15)
blow2 src_low2 0 v = 0.3 + pulse(0.3)
blow3 src_low3 0 v = 0.3 + pulse(0.6)
bmid0 src_mid0 0 v = 0.6
bmid1 src_mid1 0 v = 0.6 + pulse(0.15)
bmid2 src_mid2 0 v = 0.6 + pulse(0.3)
bmid3 src_mid3 0 v = 0.6 + pulse(0.6)
bhigh0 src_high0 0 v = 0.9
bhigh1 src_high1 0 v = 0.9 + pulse(0.15)
bhigh2 src_high2 0 v = 0.9 + pulse(0.3)
bhigh3 src_high3 0 v = 0.9 + pulse(0.6)
vtop0 src_top0 0 1.2
vtop1 src_top1 0 1.5
xlow0 src_low0 out_low0 hold_level vdd held_channel
xlow1 src_low1 out_low1 hold_level vdd held_channel
xlow2 src_low2 out_low2 hold_level vdd held_channel
xlow3 src_low3 out_low3 hold_level vdd held_channel
xmid0 src_mid0 out_mid0 hold_level vdd held_channel
xmid1 src_mid1 out_mid1 hold_level vdd held_channel
xmid2 src_mid2 out_mid2 hold_level vdd held_channel
xmid3 src_mid3 out_mid3 hold_level vdd held_channel
xhigh0 src_high0 out_high0 hold_level vdd held_channel
xhigh1 src_high1 out_high1 hold_level vdd held_channel
xhigh2 src_high2 out_high2 hold_level vdd held_channel
xhigh3 src_high3 out_high3 hold_level vdd held_channel
xtop0 src_top0 out_top0 hold_level vdd held_channel
xtop1 src_top1 out_top1 hold_level vdd held_channel

* Ramp 0.70 to 1.30 V in track mode for the follower's transfer
vramp src_ramp 0 pwl(0 0.7 3u 0.7 8u 1.3)
vtrack track_level 0 0
vdd_ramp vdd_ramp 0 {vdd}
xramp src_ramp out_ramp track_level vdd_ramp held_channel

.control
set num_threads=1
tran 0.5n 8.5u 0 1n
echo "progress: trackhold transient done"

* Measure the operating point and the supply current
meas tran out_dc avg v(out_ramp) from=1u to=1.9u
meas tran idd_a avg i(vdd_ramp) from=1u to=1.9u
let idd_ua = -idd_a*1e6

* Measure each pulse's held ch at 2.4 us against its source at the hold
* Each baseline's lag figure is that of its 0.6 V pulse.
let amplitudes = vector(4)
let amplitudes[1] = 0.15
let amplitudes[2] = 0.3
let amplitudes[3] = 0.6
let lags = vector(3)
let tracks = vector(3)
let slopes = vector(3)
let lag_worst_mv = 0
let group_index = 0
foreach group low mid high
  let errors = vector(4)
  let index = 0
  foreach step 0 1 2 3
    meas tran source find v(src_{$group}{$step}) at=2.2u
    meas tran tracked find v(x{$group}{$step}.xdut.ch) at=2.2u
    meas tran held find v(x{$group}{$step}.xdut.ch) at=2.4u
    let errors[index] = 1000*(held - source)
    let lag = 1000*(source - tracked)
    if abs(lag) > abs(lag_worst_mv)
      let lag_worst_mv = lag
    end
    let index = index + 1
  end

* Fit the held error against amplitude
  let xm = mean(amplitudes)
  let ym = mean(errors)
  let slope = mean((amplitudes-xm)*(errors-ym))/mean((amplitudes-xm)*(amplitudes-xm))
  let resid = errors - ym - slope*(amplitudes-xm)
  let lags[group_index] = lag
  let tracks[group_index] = 100*max(vecmax(resid), -vecmin(resid))/500
  let slopes[group_index] = slope/10
  let group_index = group_index + 1
end
let lag_low_mv = lags[0]
let lag_mid_mv = lags[1]
let lag_high_mv = lags[2]
let track_low_pct = tracks[0]
let track_mid_pct = tracks[1]
let track_high_pct = tracks[2]
let track_inl_pct = vecmax(tracks)
let track_low_gain_pct = slopes[0]
let track_mid_gain_pct = slopes[1]
let track_high_gain_pct = slopes[2]

* Measure the pedestal and the droop over 200 ns on ch at five levels from 0.3 to 1.5 V
* Read them on ch, because the follower's sink leaves saturation below about 0.5 V at in.
let pedestals = vector(5)
let droops = vector(5)
let index = 0
foreach name low0 mid0 high0 top0 top1
  meas tran before find v(x{$name}.xdut.ch) at=2.199u
  meas tran after find v(x{$name}.xdut.ch) at=2.23u
  meas tran late find v(x{$name}.xdut.ch) at=2.43u
  let pedestals[index] = 1000*(after - before)
  let droops[index] = 1000*(late - after)
  let index = index + 1
end
let pedestal_low_mv = pedestals[0]
let pedestal_top_mv = pedestals[4]
let pedestal_span_mv = vecmax(pedestals) - vecmin(pedestals)
let droop_mv = droops[0]
let index = 1
while index < 5
  if abs(droops[index]) > abs(droop_mv)
    let droop_mv = droops[index]
  end
  let index = index + 1
end

* Take the pedestal's bend as the worst best-fit residual over three adjacent levels
let pedestal_bend_mv = 0
let index = 1
while index < 4
  let bend = abs(pedestals[index] - (pedestals[index-1] + pedestals[index+1])/2)*2/3
  if bend > pedestal_bend_mv
    let pedestal_bend_mv = bend
  end
  let index = index + 1
end

* Fit a line over the ramp
linearize v(src_ramp) v(out_ramp)
let vin = v(src_ramp)[6400,15600]
let vout = v(out_ramp)[6400,15600]
let xm = mean(vin)
let ym = mean(vout)
let gain = mean((vin-xm)*(vout-ym))/mean((vin-xm)*(vin-xm))
let resid = vout - ym - gain*(vin-xm)
let inl_pct = 100*max(vecmax(resid), -vecmin(resid))/0.6
let out_dc = tran1.out_dc
let idd_ua = tran1.idd_ua
let lag_low_mv = tran1.lag_low_mv
let lag_mid_mv = tran1.lag_mid_mv
let lag_high_mv = tran1.lag_high_mv
let lag_worst_mv = tran1.lag_worst_mv
let track_low_pct = tran1.track_low_pct
let track_mid_pct = tran1.track_mid_pct
let track_high_pct = tran1.track_high_pct
let track_inl_pct = tran1.track_inl_pct
let track_low_gain_pct = tran1.track_low_gain_pct
let track_mid_gain_pct = tran1.track_mid_gain_pct
let track_high_gain_pct = tran1.track_high_gain_pct
let pedestal_low_mv = tran1.pedestal_low_mv
let pedestal_top_mv = tran1.pedestal_top_mv
let pedestal_span_mv = tran1.pedestal_span_mv
let pedestal_bend_mv = tran1.pedestal_bend_mv
let droop_mv = tran1.droop_mv

echo "progress: trackhold figures"
print out_dc gain inl_pct idd_ua
print lag_low_mv lag_mid_mv lag_high_mv lag_worst_mv
print track_low_pct track_mid_pct track_high_pct track_inl_pct
print track_low_gain_pct track_mid_gain_pct track_high_gain_pct
print pedestal_low_mv pedestal_top_mv pedestal_span_mv pedestal_bend_mv droop_mv
.endc
.end
