shaper block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/shaper.spice
.include ../../build/xschem/trackhold.spice
.temp 27

* set supplies, bias sinks and reference
vdd vdd 0 1.8
vss vss 0 0
vddth vddth 0 1.8
ish ib_sh 0 5u
ipz ib_pz 0 2u
ith ib_th 0 5u
vref vref_sh 0 0.70

* hold the peaking-time code at 7, the nominal
vtrim0 tp_trim0 0 1.8
vtrim1 tp_trim1 0 1.8
vtrim2 tp_trim2 0 1.8
vtrim3 tp_trim3 0 0

* drive a 5 ns step that decays with the 10 us tail, through 1 kOhm
.param amp=0.25 vin_dc=0.8
bsrc src 0 v = vin_dc + amp*min(max((time-1u)/5n,0),1)*exp(-max(time-1u,0)/10u)
rsrc src in 1k

xdut in out ib_sh ib_pz vref_sh tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd vss shaper
xth out held vss vddth ib_th vddth vss trackhold
cload held 0 2p

.control
set num_threads=1
save v(out) i(vdd)

* run the 0.25 V step
echo "progress: 0.25 V step"
tran 1n 12.5u
meas tran out_dc avg v(out) from=0.5u to=0.99u
meas tran idd_a avg i(vdd) from=0.5u to=0.99u
meas tran vpeak max v(out) from=1u to=2u
meas tran tpeak max_at v(out) from=1u to=2u
let peak_mv = (vpeak-out_dc)*1000
let peak_ns = (tpeak-1u)*1e9
let gain = peak_mv/250
let idd_ua = -idd_a*1e6
let t_from = tpeak+1u
let t_to = tpeak+10u
meas tran vhigh max v(out) from=$&t_from to=$&t_to
meas tran vlow min v(out) from=$&t_from to=$&t_to
let excursion = vhigh-out_dc
if abs(vlow-out_dc) > abs(excursion)
  let excursion = vlow-out_dc
end
let undershoot_pct = 100*excursion/(vpeak-out_dc)
print out_dc peak_mv peak_ns undershoot_pct gain idd_ua

* run the 0.5 V step
echo "progress: 0.5 V step"
alterparam amp=0.5
reset
tran 1n 2.5u
meas tran base_big avg v(out) from=0.5u to=0.99u
meas tran vpeak_big max v(out) from=1u to=2u
let peak_big_mv = (vpeak_big-base_big)*1000
print peak_big_mv
.endc
.end
