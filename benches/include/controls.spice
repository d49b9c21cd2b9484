* Bench control drivers

* Drive one control input through kit inverters from a bench level
.subckt control_level out vdd vss level=0
vlevel source vss {level}
xbuffer source out vdd vss control_buffer
.ends
