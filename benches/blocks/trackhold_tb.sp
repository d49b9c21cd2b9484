trackhold block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/trackhold.spice
.temp 27

* set supplies, bias and the shaper baseline
vdd vdd 0 1.8
vss vss 0 0
ith ib_th 0 5u
.param base=0.70

* ramp over 0.6 V in track mode, then hold a level
vsrc src 0 pwl(0 {base} 2u {base} 32u {base+0.6} 34u {base+0.3} 40u {base+0.3})
rsrc src in 1k
vhold hold 0 pwl(0 0 37u 0 37.002u 1.8)
xdut in out hold vdd ib_th vdd vss trackhold
cload out 0 2p

.control
set num_threads=1
save v(in) v(out) i(vdd)
tran 2n 39u

* measure the operating point at the baseline
meas tran out_dc avg v(out) from=1u to=1.9u
meas tran idd_a avg i(vdd) from=1u to=1.9u
let idd_ua = -idd_a*1e6

* measure the pedestal and the droop over the next microsecond
meas tran vtrack find v(out) at=36.99u
meas tran vheld find v(out) at=37.2u
meas tran vlate find v(out) at=38.2u
let pedestal_mv = (vheld-vtrack)*1000
let droop_mv_us = (vlate-vheld)*1000

* fit a line over the ramp
linearize v(in) v(out)
let vin = v(in)[1500,15500]
let vout = v(out)[1500,15500]
let xm = mean(vin)
let ym = mean(vout)
let gain = mean((vin-xm)*(vout-ym))/mean((vin-xm)*(vin-xm))
let resid = vout - ym - gain*(vin-xm)
let inl_pct = 100*max(vecmax(resid), -vecmin(resid))/0.6
let out_dc = tran1.out_dc
let idd_ua = tran1.idd_ua
let pedestal_mv = tran1.pedestal_mv
let droop_mv_us = tran1.droop_mv_us

echo "progress: trackhold figures"
print out_dc gain inl_pct pedestal_mv droop_mv_us idd_ua
.endc
.end
