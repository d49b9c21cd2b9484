v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-sensitive amplifier} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -260 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=reset}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=range_q}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=bias_en}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=ib_csa}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=ib_fb}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=1000 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=fold}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input: 240 uA near weak inversion at short L (gm/Id 17, Cgg 2.1 pF). Standard Vt keeps the input DC 0.8 V under vdd at ff_hot.} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=12 W=2.5 nf=1 mult=46 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=fold}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=sink_bias}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {folding sink: 46 units, 258 uA, the most the 0.8 mW budget leaves. Long units keep its gm and noise below the input, and W 2.5 keeps 50 mV over Vdsat at ss_cold.} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=cascode_gate}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=fold}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {cascode: 15 uA} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=2 W=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=load_gate}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {load: 3 units, 15 uA, no cascode so out can sit 0.3 V under vdd} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=2 W=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=ib_csa}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ib_csa}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {ib_csa termination, 2 units} 1640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=sink_diode}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ib_csa}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {5 uA to sink mirror} 2040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M7 L=12 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=sink_diode}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=sink_diode}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {sink mirror diode, same unit as M2} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=M8 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l29 lab=cascode_bias}
C {lab_pin.sym} 380 260 0 0 {name=l30 lab=ib_csa}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 420 260 0 0 {name=l32 lab=vdd}
T {5 uA to cascode bias} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=M9 L=10 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l33 lab=cascode_bias}
C {lab_pin.sym} 780 260 0 0 {name=l34 lab=cascode_bias}
C {lab_pin.sym} 820 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 260 0 0 {name=l36 lab=vss}
T {long diode puts fold near 0.47 V at ss_cold, between the margins of M2 and M3} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M10 L=4 W=2 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l37 lab=ib_fb}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=ib_fb}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 260 0 0 {name=l40 lab=vdd}
T {ib_fb termination, 7 units of 0.29 uA} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 0 {name=M11 L=4 W=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l41 lab=divider}
C {lab_pin.sym} 1580 260 0 0 {name=l42 lab=ib_fb}
C {lab_pin.sym} 1620 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 260 0 0 {name=l44 lab=vdd}
T {divider bias 0.86 uA, 17 nA a unit, 1.3x the full-swing signal at 0.83x bias} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 260 0 0 {name=M12 L=4 W=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l45 lab=cancel_bias}
C {lab_pin.sym} 1980 260 0 0 {name=l46 lab=ib_fb}
C {lab_pin.sym} 2020 230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2020 260 0 0 {name=l48 lab=vdd}
T {0.86 uA to cancel mirror, same units as M11} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M13 L=8 W=0.5 nf=1 mult=50 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=cancel_bias}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=cancel_bias}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vss}
T {cancel diode, 50 units} 40 500 0 0 0.2 0.2 {}
T {20 units of the divider size, so divider_gate settles within the reset} 1240 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=M14 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 380 520 0 0 {name=l54 lab=load_gate}
C {lab_pin.sym} 420 490 0 0 {name=l55 lab=divider_ref}
C {lab_pin.sym} 420 520 0 0 {name=l56 lab=divider_ref}
T {Follower from the load gate in deep weak inversion, on its own well. The load threshold cancels, so divider_ref and the out DC sit the load Vdsat plus about 0.1 V under vdd at every corner.} 440 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 520 0 0 {name=M15 L=8 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 550 0 0 {name=l57 lab=divider_gate}
C {lab_pin.sym} 780 520 0 0 {name=l58 lab=divider_gate}
C {lab_pin.sym} 820 490 0 0 {name=l59 lab=divider_ref}
C {lab_pin.sym} 820 520 0 0 {name=l60 lab=vdd}
T {divider units at unit density, W 1 L 8 because their mismatch sets tau_f against the pole-zero and led the baseline spread at W 0.5 L 4} 840 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M16 L=8 W=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l61 lab=divider_gate}
C {lab_pin.sym} 1180 520 0 0 {name=l62 lab=cancel_bias}
C {lab_pin.sym} 1220 550 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 520 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 520 0 0 {name=M17 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l65 lab=replica}
C {lab_pin.sym} 1580 520 0 0 {name=l66 lab=replica}
C {lab_pin.sym} 1620 490 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 520 0 0 {name=l68 lab=vdd}
T {holds the idle pair drains at the input DC, same type and current density as M1 so it tracks over corners} 1640 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=M18 L=8 W=0.5 nf=1 mult=42 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l69 lab=replica}
C {lab_pin.sym} 1980 520 0 0 {name=l70 lab=cancel_bias}
C {lab_pin.sym} 2020 550 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 520 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=M19 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l73 lab=mid19a}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=divider_gate}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=divider}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vdd}
T {pair 1: always feeds in} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=M20 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l77 lab=mid20a}
C {lab_pin.sym} 380 780 0 0 {name=l78 lab=cancel_bias}
C {lab_pin.sym} 420 810 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 780 0 0 {name=l80 lab=vss}
T {cancels the 17 nA of M19} 440 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 780 0 0 {name=M21 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 810 0 0 {name=l81 lab=mid21a}
C {lab_pin.sym} 780 780 0 0 {name=l82 lab=divider_gate}
C {lab_pin.sym} 820 750 0 0 {name=l83 lab=divider}
C {lab_pin.sym} 820 780 0 0 {name=l84 lab=vdd}
T {pair 2: joins in for solid-state or reset} 840 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=M22 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l85 lab=mid22a}
C {lab_pin.sym} 1180 780 0 0 {name=l86 lab=cancel_bias}
C {lab_pin.sym} 1220 810 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 780 0 0 {name=M23 L=8 W=1 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 810 0 0 {name=l89 lab=pairs}
C {lab_pin.sym} 1580 780 0 0 {name=l90 lab=divider_gate}
C {lab_pin.sym} 1620 750 0 0 {name=l91 lab=divider}
C {lab_pin.sym} 1620 780 0 0 {name=l92 lab=vdd}
T {other pairs: join in only during reset} 1640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=M24 L=8 W=0.5 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 750 0 0 {name=l93 lab=pairs}
C {lab_pin.sym} 1980 780 0 0 {name=l94 lab=cancel_bias}
C {lab_pin.sym} 2020 810 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 780 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=M25 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l97 lab=in}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=pair2_b}
C {lab_pin.sym} 20 1010 0 0 {name=l99 lab=pair2}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1040 0 0 {name=M26 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l101 lab=replica}
C {lab_pin.sym} 380 1040 0 0 {name=l102 lab=pair2_on}
C {lab_pin.sym} 420 1010 0 0 {name=l103 lab=pair2}
C {lab_pin.sym} 420 1040 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1040 0 0 {name=M27 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l105 lab=in}
C {lab_pin.sym} 780 1040 0 0 {name=l106 lab=reset_b}
C {lab_pin.sym} 820 1010 0 0 {name=l107 lab=pairs}
C {lab_pin.sym} 820 1040 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1040 0 0 {name=M28 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l109 lab=replica}
C {lab_pin.sym} 1180 1040 0 0 {name=l110 lab=reset}
C {lab_pin.sym} 1220 1010 0 0 {name=l111 lab=pairs}
C {lab_pin.sym} 1220 1040 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1040 0 0 {name=M42 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l113 lab=in}
C {lab_pin.sym} 1580 1040 0 0 {name=l114 lab=reset}
C {lab_pin.sym} 1620 1010 0 0 {name=l115 lab=in}
C {lab_pin.sym} 1620 1040 0 0 {name=l116 lab=vdd}
T {half-size dummy absorbs the charge M27 injects into in} 1640 1020 0 0 0.2 0.2 {}
T {low-Vt switches stay on at ss 1.7 V, so the idle pairs keep their share} 40 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1040 0 0 {name=M43 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l117 lab=in}
C {lab_pin.sym} 1980 1040 0 0 {name=l118 lab=pair2_on}
C {lab_pin.sym} 2020 1010 0 0 {name=l119 lab=in}
C {lab_pin.sym} 2020 1040 0 0 {name=l120 lab=vdd}
T {dummy for M25} 2040 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1300 0 0 {name=R1 L=910 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 0 {name=l121 lab=out}
C {lab_pin.sym} 0 1330 0 0 {name=l122 lab=divider}
C {lab_pin.sym} -20 1300 0 0 {name=l123 lab=vss}
T {Rf: tau_f = R N Cf = 10 us, N = 50 gas, 25 solid-state (pair 2 on)} 40 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1300 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1270 0 0 {name=l124 lab=in}
C {lab_pin.sym} 400 1330 0 0 {name=l125 lab=out}
T {Cf 0.2 pF} 440 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1300 0 0 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l126 lab=in}
C {lab_pin.sym} 800 1330 0 0 {name=l127 lab=cf2}
T {second 0.2 pF for solid-state} 840 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M29 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l128 lab=out}
C {lab_pin.sym} 1180 1300 0 0 {name=l129 lab=range_q}
C {lab_pin.sym} 1220 1330 0 0 {name=l130 lab=cf2}
C {lab_pin.sym} 1220 1300 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1300 0 0 {name=M30 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1330 0 0 {name=l132 lab=out}
C {lab_pin.sym} 1580 1300 0 0 {name=l133 lab=range_b}
C {lab_pin.sym} 1620 1270 0 0 {name=l134 lab=cf2}
C {lab_pin.sym} 1620 1300 0 0 {name=l135 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1300 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l136 lab=park}
C {lab_pin.sym} 1980 1300 0 0 {name=l137 lab=range_q}
C {lab_pin.sym} 2020 1330 0 0 {name=l138 lab=cf2}
C {lab_pin.sym} 2020 1300 0 0 {name=l139 lab=vdd}
T {Low-Vt M30 keeps the C2 switch on over the whole solid-state swing, now that out sits near the top. The standard one left it weak mid-swing at ss_cold and bent the linearity.} 1640 1240 0 0 0.2 0.2 {}
T {Parks C2 on a filtered copy of divider_ref in the gas range. It sits within the DC offset of out, so a range change moves almost no charge through C2.} 2040 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l140 lab=reset_b}
C {lab_pin.sym} -20 1560 0 0 {name=l141 lab=reset}
C {lab_pin.sym} 20 1530 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l143 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l144 lab=reset_b}
C {lab_pin.sym} 380 1560 0 0 {name=l145 lab=reset}
C {lab_pin.sym} 420 1590 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 420 1560 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1560 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1590 0 0 {name=l148 lab=range_b}
C {lab_pin.sym} 780 1560 0 0 {name=l149 lab=range_q}
C {lab_pin.sym} 820 1530 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 820 1560 0 0 {name=l151 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1560 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l152 lab=range_b}
C {lab_pin.sym} 1180 1560 0 0 {name=l153 lab=range_q}
C {lab_pin.sym} 1220 1590 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1220 1560 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1560 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 0 {name=l156 lab=pair2_on}
C {lab_pin.sym} 1580 1560 0 0 {name=l157 lab=pair2_b}
C {lab_pin.sym} 1620 1530 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 1620 1560 0 0 {name=l159 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1560 0 0 {name=M37 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l160 lab=pair2_on}
C {lab_pin.sym} 1980 1560 0 0 {name=l161 lab=pair2_b}
C {lab_pin.sym} 2020 1590 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 2020 1560 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l164 lab=nor_mid}
C {lab_pin.sym} -20 1820 0 0 {name=l165 lab=reset}
C {lab_pin.sym} 20 1790 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 20 1820 0 0 {name=l167 lab=vdd}
T {pair2_b = NOR(range_q, reset)} 40 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1820 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1850 0 0 {name=l168 lab=pair2_b}
C {lab_pin.sym} 380 1820 0 0 {name=l169 lab=range_q}
C {lab_pin.sym} 420 1790 0 0 {name=l170 lab=nor_mid}
C {lab_pin.sym} 420 1820 0 0 {name=l171 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1820 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1790 0 0 {name=l172 lab=pair2_b}
C {lab_pin.sym} 780 1820 0 0 {name=l173 lab=reset}
C {lab_pin.sym} 820 1850 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 820 1820 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=M41 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 0 {name=l176 lab=pair2_b}
C {lab_pin.sym} 1180 1820 0 0 {name=l177 lab=range_q}
C {lab_pin.sym} 1220 1850 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1220 1820 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2080 0 0 {name=R2 L=4000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2050 0 0 {name=l180 lab=sink_diode}
C {lab_pin.sym} 0 2110 0 0 {name=l181 lab=sink_bias}
C {lab_pin.sym} -20 2080 0 0 {name=l182 lab=vss}
T {Filters the mirror noise of M5 to M7, which M2 repeats 46 times. About 2 kHz with C3 and the sink gates, so the bias is settled during reset instead.} 40 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2080 0 0 {name=C3 model=cap_mim_m3_1 W=40 L=40 MF=3 spiceprefix=X}
C {lab_pin.sym} 400 2050 0 0 {name=l183 lab=sink_bias}
C {lab_pin.sym} 400 2110 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2080 0 0 {name=M50 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {shorts R2 during reset so the sink bias settles in the wake count, not in R2 C3} 840 2070 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2050 0 0 {name=l_m43d lab=sink_bias}
C {lab_pin.sym} 780 2080 0 0 {name=l_m43g lab=reset}
C {lab_pin.sym} 820 2110 0 0 {name=l_m43s lab=sink_diode}
C {lab_pin.sym} 820 2080 0 0 {name=l_m43b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=M51 L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l_m51_d lab=clamp_sink}
C {lab_pin.sym} -20 2340 0 0 {name=l_m51_g lab=sink_diode}
C {lab_pin.sym} 20 2370 0 0 {name=l_m51_s lab=vss}
C {lab_pin.sym} 20 2340 0 0 {name=l_m51_b lab=vss}
T {limits the down clamp to 5 uA} 40 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2340 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2310 0 0 {name=l_m53_d lab=in}
T {Reset switch on the source side of M44, so the clamp takes no signal charge once reset falls} 440 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 2340 0 0 {name=l_m53_g lab=reset}
C {lab_pin.sym} 420 2370 0 0 {name=l_m53_s lab=clamp_source}
C {lab_pin.sym} 420 2340 0 0 {name=l_m53_b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2340 0 0 {name=M44 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l_m44_d lab=clamp_sink}
C {lab_pin.sym} 780 2340 0 0 {name=l_m44_g lab=out}
C {lab_pin.sym} 820 2310 0 0 {name=l_m44_s lab=clamp_source}
C {lab_pin.sym} 820 2340 0 0 {name=l_m44_b lab=clamp_source}
T {On only while out sits a threshold under in, so in is too high. Its own n-well on its source keeps the threshold free of body effect, as the input DC sits 1.1 V under vdd at ss_cold.} 840 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2340 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l_m54_d lab=clamp_up}
C {lab_pin.sym} 1180 2340 0 0 {name=l_m54_g lab=reset_b}
C {lab_pin.sym} 1220 2310 0 0 {name=l_m54_s lab=fold}
C {lab_pin.sym} 1220 2340 0 0 {name=l_m54_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2340 0 0 {name=M46 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l_m46_d lab=in}
C {lab_pin.sym} 1580 2340 0 0 {name=l_m46_g lab=in}
C {lab_pin.sym} 1620 2310 0 0 {name=l_m46_s lab=clamp_up}
C {lab_pin.sym} 1620 2340 0 0 {name=l_m46_b lab=vdd}
T {conducts from fold into in only while fold sits a threshold over in, so in is too low} 1640 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2540 0 0 {name=M98 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2510 0 0 {name=l_m98_d lab=clamp_up}
C {lab_pin.sym} 1580 2540 0 0 {name=l_m98_g lab=reset_b}
C {lab_pin.sym} 1620 2570 0 0 {name=l_m98_s lab=vss}
C {lab_pin.sym} 1620 2540 0 0 {name=l_m98_b lab=vss}
T {minimum size: holds clamp_up at vss while reset is low, so XM46 sits at Vgs 0 instead of leaking the charge left on clamp_up into in for tens of microseconds} 1640 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2340 0 0 {name=M60 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l_m60_d lab=sink_bias}
C {lab_pin.sym} 1980 2340 0 0 {name=l_m60_g lab=reset_b}
C {lab_pin.sym} 2020 2310 0 0 {name=l_m60_s lab=sink_diode}
C {lab_pin.sym} 2020 2340 0 0 {name=l_m60_b lab=vdd}
T {joins M50 so R2 is shorted at ss 1.7 V too} 2040 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=M65 L=2 W=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l_m65_d lab=boost_source}
C {lab_pin.sym} -20 2600 0 0 {name=l_m65_g lab=ib_csa}
C {lab_pin.sym} 20 2570 0 0 {name=l_m65_s lab=vdd}
C {lab_pin.sym} 20 2600 0 0 {name=l_m65_b lab=vdd}
T {Four more sink mirror units join during reset at the same density, so the large sink_bias node charges 5 times faster and lands on the same voltage.} 40 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2600 0 0 {name=M66 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2630 0 0 {name=l_m66_d lab=sink_diode}
C {lab_pin.sym} 380 2600 0 0 {name=l_m66_g lab=reset_b}
C {lab_pin.sym} 420 2570 0 0 {name=l_m66_s lab=boost_source}
C {lab_pin.sym} 420 2600 0 0 {name=l_m66_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2600 0 0 {name=M67 L=12 W=2.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=l_m67_d lab=boost_sink}
C {lab_pin.sym} 780 2600 0 0 {name=l_m67_g lab=sink_diode}
C {lab_pin.sym} 820 2630 0 0 {name=l_m67_s lab=vss}
C {lab_pin.sym} 820 2600 0 0 {name=l_m67_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=M68 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l_m68_d lab=sink_diode}
C {lab_pin.sym} 1180 2600 0 0 {name=l_m68_g lab=reset}
C {lab_pin.sym} 1220 2630 0 0 {name=l_m68_s lab=boost_sink}
C {lab_pin.sym} 1220 2600 0 0 {name=l_m68_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2860 0 0 {name=R3 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2830 0 0 {name=l_r3_p lab=ib_csa}
C {lab_pin.sym} 0 2890 0 0 {name=l_r3_m lab=load_gate}
C {lab_pin.sym} -20 2860 0 0 {name=l_r3_b lab=vss}
T {Load gate filter, about 20 kHz with C4. It must be filtered together with the cascode gate, because the bias core noise reaching the two partly cancels.} 40 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2860 0 0 {name=C4 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2830 0 0 {name=l_c4_t lab=vdd}
C {lab_pin.sym} 400 2890 0 0 {name=l_c4_b lab=load_gate}
T {about 3.2 pF} 440 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 2860 0 0 {name=R4 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2830 0 0 {name=l_r4_p lab=cascode_bias}
C {lab_pin.sym} 800 2890 0 0 {name=l_r4_m lab=cascode_gate}
C {lab_pin.sym} 780 2860 0 0 {name=l_r4_b lab=vss}
T {cascode gate filter, about 20 kHz with C5} 840 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2860 0 0 {name=C5 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2830 0 0 {name=l_c5_t lab=cascode_gate}
C {lab_pin.sym} 1200 2890 0 0 {name=l_c5_b lab=vss}
T {about 3.2 pF} 1240 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2860 0 0 {name=M74 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2890 0 0 {name=l_m74_d lab=load_gate}
C {lab_pin.sym} 1580 2860 0 0 {name=l_m74_g lab=reset_b}
C {lab_pin.sym} 1620 2830 0 0 {name=l_m74_s lab=ib_csa}
C {lab_pin.sym} 1620 2860 0 0 {name=l_m74_b lab=vdd}
T {shorts R3 during reset} 1640 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2860 0 0 {name=M76 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2830 0 0 {name=l_m76_d lab=cascode_gate}
C {lab_pin.sym} 1980 2860 0 0 {name=l_m76_g lab=reset}
C {lab_pin.sym} 2020 2890 0 0 {name=l_m76_s lab=cascode_bias}
C {lab_pin.sym} 2020 2860 0 0 {name=l_m76_b lab=vss}
T {shorts R4 during reset} 2040 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3120 0 0 {name=M77 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3150 0 0 {name=l_m77_d lab=cascode_gate}
C {lab_pin.sym} -20 3120 0 0 {name=l_m77_g lab=reset_b}
C {lab_pin.sym} 20 3090 0 0 {name=l_m77_s lab=cascode_bias}
C {lab_pin.sym} 20 3120 0 0 {name=l_m77_b lab=vdd}
T {joins M76 at ss 1.7 V} 40 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3120 0 0 {name=M78 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3150 0 0 {name=l_m78_d lab=bias_en_b}
C {lab_pin.sym} 380 3120 0 0 {name=l_m78_g lab=bias_en}
C {lab_pin.sym} 420 3090 0 0 {name=l_m78_s lab=vdd}
C {lab_pin.sym} 420 3120 0 0 {name=l_m78_b lab=vdd}
T {bias_en inverter} 440 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3120 0 0 {name=M79 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3090 0 0 {name=l_m79_d lab=bias_en_b}
C {lab_pin.sym} 780 3120 0 0 {name=l_m79_g lab=bias_en}
C {lab_pin.sym} 820 3150 0 0 {name=l_m79_s lab=vss}
C {lab_pin.sym} 820 3120 0 0 {name=l_m79_b lab=vss}
T {with M78} 840 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3120 0 0 {name=M80 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 0 {name=l_m80_d lab=sink_bias}
C {lab_pin.sym} 1180 3120 0 0 {name=l_m80_g lab=bias_en_b}
C {lab_pin.sym} 1220 3150 0 0 {name=l_m80_s lab=vss}
C {lab_pin.sym} 1220 3120 0 0 {name=l_m80_b lab=vss}
T {Empties C3 at power-down. The gate sits behind R2 and would otherwise drift down for tens of microseconds.} 1240 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3120 0 0 {name=M81 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3090 0 0 {name=l_m81_d lab=cascode_gate}
C {lab_pin.sym} 1580 3120 0 0 {name=l_m81_g lab=bias_en_b}
C {lab_pin.sym} 1620 3150 0 0 {name=l_m81_s lab=vss}
C {lab_pin.sym} 1620 3120 0 0 {name=l_m81_b lab=vss}
T {empties C5 at power-down} 1640 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3120 0 0 {name=M82 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3150 0 0 {name=l_m82_d lab=load_gate}
C {lab_pin.sym} 1980 3120 0 0 {name=l_m82_g lab=bias_en}
C {lab_pin.sym} 2020 3090 0 0 {name=l_m82_s lab=vdd}
C {lab_pin.sym} 2020 3120 0 0 {name=l_m82_b lab=vdd}
T {lifts C4 to vdd at power-down} 2040 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3380 0 0 {name=M83 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 3410 0 0 {name=l_m83_d lab=clamp_source}
C {lab_pin.sym} 380 3380 0 0 {name=l_m83_g lab=reset_b}
C {lab_pin.sym} 420 3350 0 0 {name=l_m83_s lab=in}
C {lab_pin.sym} 420 3380 0 0 {name=l_m83_b lab=vdd}
T {joins M53 while the powered-down input sits near vdd} 440 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3640 0 0 {name=M85 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3670 0 0 {name=l_m85_d lab=in}
C {lab_pin.sym} -20 3640 0 0 {name=l_m85_g lab=divider_gate}
C {lab_pin.sym} 20 3610 0 0 {name=l_m85_s lab=mid19a}
C {lab_pin.sym} 20 3640 0 0 {name=l_m85_b lab=vdd}
T {M19 as two strings of two units, four mismatch draws} 40 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3640 0 0 {name=M86 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 3670 0 0 {name=l_m86_d lab=mid19b}
C {lab_pin.sym} 380 3640 0 0 {name=l_m86_g lab=divider_gate}
C {lab_pin.sym} 420 3610 0 0 {name=l_m86_s lab=divider}
C {lab_pin.sym} 420 3640 0 0 {name=l_m86_b lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3640 0 0 {name=M87 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3670 0 0 {name=l_m87_d lab=in}
C {lab_pin.sym} 780 3640 0 0 {name=l_m87_g lab=divider_gate}
C {lab_pin.sym} 820 3610 0 0 {name=l_m87_s lab=mid19b}
C {lab_pin.sym} 820 3640 0 0 {name=l_m87_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3640 0 0 {name=M88 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3610 0 0 {name=l_m88_d lab=in}
C {lab_pin.sym} 1180 3640 0 0 {name=l_m88_g lab=cancel_bias}
C {lab_pin.sym} 1220 3670 0 0 {name=l_m88_s lab=mid20a}
C {lab_pin.sym} 1220 3640 0 0 {name=l_m88_b lab=vss}
T {M20 as two strings of two units, four mismatch draws} 1240 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3640 0 0 {name=M89 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3610 0 0 {name=l_m89_d lab=mid20b}
C {lab_pin.sym} 1580 3640 0 0 {name=l_m89_g lab=cancel_bias}
C {lab_pin.sym} 1620 3670 0 0 {name=l_m89_s lab=vss}
C {lab_pin.sym} 1620 3640 0 0 {name=l_m89_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3640 0 0 {name=M90 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3610 0 0 {name=l_m90_d lab=in}
C {lab_pin.sym} 1980 3640 0 0 {name=l_m90_g lab=cancel_bias}
C {lab_pin.sym} 2020 3670 0 0 {name=l_m90_s lab=mid20b}
C {lab_pin.sym} 2020 3640 0 0 {name=l_m90_b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3900 0 0 {name=M91 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3930 0 0 {name=l_m91_d lab=pair2}
C {lab_pin.sym} -20 3900 0 0 {name=l_m91_g lab=divider_gate}
C {lab_pin.sym} 20 3870 0 0 {name=l_m91_s lab=mid21a}
C {lab_pin.sym} 20 3900 0 0 {name=l_m91_b lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3900 0 0 {name=M92 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 3930 0 0 {name=l_m92_d lab=mid21b}
C {lab_pin.sym} 380 3900 0 0 {name=l_m92_g lab=divider_gate}
C {lab_pin.sym} 420 3870 0 0 {name=l_m92_s lab=divider}
C {lab_pin.sym} 420 3900 0 0 {name=l_m92_b lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3900 0 0 {name=M93 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3930 0 0 {name=l_m93_d lab=pair2}
C {lab_pin.sym} 780 3900 0 0 {name=l_m93_g lab=divider_gate}
C {lab_pin.sym} 820 3870 0 0 {name=l_m93_s lab=mid21b}
C {lab_pin.sym} 820 3900 0 0 {name=l_m93_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3900 0 0 {name=M94 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3870 0 0 {name=l_m94_d lab=pair2}
C {lab_pin.sym} 1180 3900 0 0 {name=l_m94_g lab=cancel_bias}
C {lab_pin.sym} 1220 3930 0 0 {name=l_m94_s lab=mid22a}
C {lab_pin.sym} 1220 3900 0 0 {name=l_m94_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3900 0 0 {name=M95 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3870 0 0 {name=l_m95_d lab=mid22b}
C {lab_pin.sym} 1580 3900 0 0 {name=l_m95_g lab=cancel_bias}
C {lab_pin.sym} 1620 3930 0 0 {name=l_m95_s lab=vss}
C {lab_pin.sym} 1620 3900 0 0 {name=l_m95_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3900 0 0 {name=M96 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3870 0 0 {name=l_m96_d lab=pair2}
C {lab_pin.sym} 1980 3900 0 0 {name=l_m96_g lab=cancel_bias}
C {lab_pin.sym} 2020 3930 0 0 {name=l_m96_s lab=mid22b}
C {lab_pin.sym} 2020 3900 0 0 {name=l_m96_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 4420 0 0 {name=M97 L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4450 0 0 {name=l_m97_d lab=divider_ref}
C {lab_pin.sym} -20 4420 0 0 {name=l_m97_g lab=ib_fb}
C {lab_pin.sym} 20 4390 0 0 {name=l_m97_s lab=vdd}
C {lab_pin.sym} 20 4420 0 0 {name=l_m97_b lab=vdd}
T {0.58 uA into divider_ref, 0.24 uA of it through M14} 40 4400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 4420 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 4390 0 0 {name=l_c6_t lab=vdd}
C {lab_pin.sym} 400 4450 0 0 {name=l_c6_b lab=divider_ref}
T {holds divider_ref while C2 switches} 440 4400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 4800 0 0 {name=R5 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 4770 0 0 {name=l_r5_p lab=divider_ref}
C {lab_pin.sym} 800 4830 0 0 {name=l_r5_m lab=park}
C {lab_pin.sym} 780 4800 0 0 {name=l_r5_b lab=vss}
T {Filters the park node to about 20 kHz with C7. Unfiltered, the noise of divider_ref reaches in through C2 and raised the ENC by 4%.} 840 4780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 4800 0 0 {name=C7 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 4770 0 0 {name=l_c7_t lab=vdd}
C {lab_pin.sym} 1200 4830 0 0 {name=l_c7_b lab=park}
