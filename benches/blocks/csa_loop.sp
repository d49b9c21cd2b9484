CSA loop gain in both ranges, active and reset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/csa.spice
.param supply=1.8
.temp 27

* supplies, bias sinks and controls
vdd vdd 0 {supply}
vss vss 0 0
ics1 ib_csa1 0 10u
ifb1 ib_fb1 0 2u
ics2 ib_csa2 0 10u
ifb2 ib_fb2 0 2u
vrst reset 0 0
vrng range_q 0 0
ven bias_en 0 {supply}

* The feedback network lives inside the cell, so the loop is opened across two copies. xforward is
* the amplifier with its input driven, xreturn has its output forced to the forward output and gives
* the feedback response into 10 pF. The 1 GH and 1 F pair closes the loop at DC only.
xforward in1 out1 reset range_q bias_en ib_csa1 ib_fb1 vdd vss csa
cout1 out1 0 2p
vtest in1 hold dc 0 ac 1
ehold hold 0 held 0 1
lbreak in2 held 1g
cbreak held 0 1

xreturn in2 out2 reset range_q bias_en ib_csa2 ib_fb2 vdd vss csa
eforce out2 0 out1 0 1
cdet in2 0 10p

.control
set num_threads=1
save v(in2) v(in1) v(out1)

echo "running gas range"
ac dec 20 10 1g
let loop = -v(in2)
let loopmag = mag(loop)
let loopph = 180 * cph(loop) / pi
meas ac ugf_gas_hz when loopmag=1 fall=last
meas ac ph_gas find loopph when loopmag=1 fall=last
let pm_gas_deg = 180 + ph_gas
set pm_gas_deg = "$&pm_gas_deg"

echo "running solid-state range"
alter vrng dc = 1.8
ac dec 20 10 1g
let loop = -v(in2)
let loopmag = mag(loop)
let loopph = 180 * cph(loop) / pi
meas ac ugf_si_hz when loopmag=1 fall=last
meas ac ph_si find loopph when loopmag=1 fall=last
let pm_si_deg = 180 + ph_si
set pm_si_deg = "$&pm_si_deg"

echo "running reset, solid-state range"
alter vrst dc = 1.8
ac dec 20 10 1g
let loop = -v(in2)
let loopmag = mag(loop)
let loopph = 180 * cph(loop) / pi
meas ac ugf_reset_si_hz when loopmag=1 fall=last
meas ac ph_reset_si find loopph when loopmag=1 fall=last
let pm_reset_si_deg = 180 + ph_reset_si
set pm_reset_si_deg = "$&pm_reset_si_deg"

echo "running reset, gas range"
alter vrng dc = 0
ac dec 20 10 1g
let loop = -v(in2)
let loopmag = mag(loop)
let loopph = 180 * cph(loop) / pi
meas ac ugf_reset_gas_hz when loopmag=1 fall=last
meas ac ph_reset_gas find loopph when loopmag=1 fall=last
let pm_reset_gas_deg = 180 + ph_reset_gas
set pm_reset_gas_deg = "$&pm_reset_gas_deg"

echo "results"
echo "pm_gas_deg = $pm_gas_deg"
echo "pm_si_deg = $pm_si_deg"
echo "pm_reset_gas_deg = $pm_reset_gas_deg"
echo "pm_reset_si_deg = $pm_reset_si_deg"
.endc
.end
