* laidecon pile-up, a second full-scale charge after the first
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias.spice
.include ../build/xschem/csa.spice
.include ../build/xschem/deconv.spice
.include ../build/xschem/shaper.spice
.include ../build/xschem/trackhold.spice
.include $ROOT/netlist/laidecon.spice
.include $ROOT/netlist/wireload.spice
.include $ROOT/benches/include/detector.spice
.include $ROOT/benches/include/controls.spice

vdd vdd 0 {vdd}

* Every second charge comes at 25.5 us, each first one 2, 5, 10 or 20 us before it.
* The reference channel takes the second charge alone.

* Gas range, 100 fC gas events
xgas_ref in_gas_ref out_gas_ref hold_gas bias_en reset clamp range_gas tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_gas_ref in_gas_ref 0 gas_detector q=100f start=25.5u
cload_gas_ref out_gas_ref 0 2p
xgas_2 in_gas_2 out_gas_2 hold_gas bias_en reset clamp range_gas tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_gas_2 in_gas_2 0 gas_detector q=100f start=25.5u
xfirst_gas_2 in_gas_2 0 gas_charge q=100f start=23.5u
cload_gas_2 out_gas_2 0 2p
xgas_5 in_gas_5 out_gas_5 hold_gas bias_en reset clamp range_gas tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_gas_5 in_gas_5 0 gas_detector q=100f start=25.5u
xfirst_gas_5 in_gas_5 0 gas_charge q=100f start=20.5u
cload_gas_5 out_gas_5 0 2p
xgas_10 in_gas_10 out_gas_10 hold_gas bias_en reset clamp range_gas tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_gas_10 in_gas_10 0 gas_detector q=100f start=25.5u
xfirst_gas_10 in_gas_10 0 gas_charge q=100f start=15.5u
cload_gas_10 out_gas_10 0 2p
xgas_20 in_gas_20 out_gas_20 hold_gas bias_en reset clamp range_gas tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_gas_20 in_gas_20 0 gas_detector q=100f start=25.5u
xfirst_gas_20 in_gas_20 0 gas_charge q=100f start=5.5u
cload_gas_20 out_gas_20 0 2p
vhold_gas hold_gas_level 0 pwl(0 0 25.76u 0 25.761u {vdd})
xhold_gas hold_gas_level hold_gas vdd 0 control_buffer
xrange_gas range_gas vdd 0 control_level level=0

* Solid-state range, 200 fC fast charges
xsi_ref in_si_ref out_si_ref hold_si bias_en reset clamp range_si tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_si_ref in_si_ref 0 fast_detector q=200f start=25.5u
cload_si_ref out_si_ref 0 2p
xsi_2 in_si_2 out_si_2 hold_si bias_en reset clamp range_si tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_si_2 in_si_2 0 fast_detector q=200f start=25.5u
xfirst_si_2 in_si_2 0 fast_charge q=200f start=23.5u
cload_si_2 out_si_2 0 2p
xsi_5 in_si_5 out_si_5 hold_si bias_en reset clamp range_si tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_si_5 in_si_5 0 fast_detector q=200f start=25.5u
xfirst_si_5 in_si_5 0 fast_charge q=200f start=20.5u
cload_si_5 out_si_5 0 2p
xsi_10 in_si_10 out_si_10 hold_si bias_en reset clamp range_si tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_si_10 in_si_10 0 fast_detector q=200f start=25.5u
xfirst_si_10 in_si_10 0 fast_charge q=200f start=15.5u
cload_si_10 out_si_10 0 2p
xsi_20 in_si_20 out_si_20 hold_si bias_en reset clamp range_si tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdet_si_20 in_si_20 0 fast_detector q=200f start=25.5u
xfirst_si_20 in_si_20 0 fast_charge q=200f start=5.5u
cload_si_20 out_si_20 0 2p
vhold_si hold_si_level 0 pwl(0 0 25.7u 0 25.701u {vdd})
xhold_si hold_si_level hold_si vdd 0 control_buffer
xrange_si range_si vdd 0 control_level level={vdd}
xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal

* Start from the settled operating point: reset low from t = 0, clamp released at 1 us
* The filter's summing node has no DC path while the clamp is open, so the clamp
* stays closed through the operating point.
xbias_en bias_en vdd 0 control_level level={vdd}
xreset reset vdd 0 control_level level=0
vclamp clamp_level 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xclamp clamp_level clamp vdd 0 control_buffer

.control
set num_threads=1
save v(out_gas_ref) v(out_gas_2) v(out_gas_5) v(out_gas_10) v(out_gas_20) v(out_si_ref) v(out_si_2) v(out_si_5) v(out_si_10) v(out_si_20)
tran 2n 26.3u 0 10n
meas tran base_gas avg v(out_gas_ref) from=25u to=25.49u
meas tran held_gas_ref avg v(out_gas_ref) from=25.96u to=26.16u
meas tran held_gas_2 avg v(out_gas_2) from=25.96u to=26.16u
meas tran held_gas_5 avg v(out_gas_5) from=25.96u to=26.16u
meas tran held_gas_10 avg v(out_gas_10) from=25.96u to=26.16u
meas tran held_gas_20 avg v(out_gas_20) from=25.96u to=26.16u
meas tran base_si avg v(out_si_ref) from=25u to=25.49u
meas tran held_si_ref avg v(out_si_ref) from=25.9u to=26.1u
meas tran held_si_2 avg v(out_si_2) from=25.9u to=26.1u
meas tran held_si_5 avg v(out_si_5) from=25.9u to=26.1u
meas tran held_si_10 avg v(out_si_10) from=25.9u to=26.1u
meas tran held_si_20 avg v(out_si_20) from=25.9u to=26.1u

* Write the held values by range, the reference's step first
echo "gas 2 5 10 20 $&base_gas $&held_gas_ref $&held_gas_2 $&held_gas_5 $&held_gas_10 $&held_gas_20" > pileup_held.txt
echo "si 2 5 10 20 $&base_si $&held_si_ref $&held_si_2 $&held_si_5 $&held_si_10 $&held_si_20" >> pileup_held.txt

* Keep the references' outputs for their drift before the first charges
linearize v(out_gas_ref) v(out_si_ref)
wrdata pileup_out.txt v(out_gas_ref) v(out_si_ref)
.endc
.end
