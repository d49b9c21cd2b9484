* The cells of bench stability
* shaper, extracted by Magic
.subckt shaper in out vdd vss
C0 out vss 1p
.ends
* csa, extracted by Magic
.subckt csa in out vdd vss
C0 out vss 1p
.ends
