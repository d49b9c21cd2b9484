* The cells of bench event
* deconv
.subckt deconv in out clamp bypass ib_dec vref_dec vdd vss
XC1 lp2 vss sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1
.ends deconv
