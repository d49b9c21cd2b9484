* Bench control drivers

* Drive one control input through kit inverters from a bench level
.subckt control_level out vdd vss level=0
vlevel source vss {level}
xbuffer source out vdd vss control_buffer
.ends

* Hold the peaking-time code at its nominal value, code 6
.subckt trim_nominal tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd vss
xbit0 tp_trim0 vdd vss control_level level=0
xbit1 tp_trim1 vdd vss control_level level={vdd}
xbit2 tp_trim2 vdd vss control_level level={vdd}
xbit3 tp_trim3 vdd vss control_level level=0
.ends
