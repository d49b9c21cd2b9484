* The cells of bench event
* deconv, extracted by Magic
.subckt deconv in out clamp bypass ib_dec vref_dec vdd vss
X0 lp2 vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
C0 lp2 vss 0.425p
.ends deconv

* csa
.subckt csa in out reset range_q bias_en ib_csa ib_fb vdd vss
XM1 out in vdd vdd sky130_fd_pr__pfet_01v8 W=1000 L=0.5
.ends csa
