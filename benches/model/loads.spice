* Stand-in loads for the bias outputs of blocks left out of a block bench

* Diode-connected mirror input, as the blocks present to ib_*
.subckt bias_sink ib vdd
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
