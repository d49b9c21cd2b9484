v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CR-RC2 shaper with pole-zero cancellation} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=in}
C {opin.sym} 0 -60 0 0 {name=p2 lab=out}
C {ipin.sym} 0 -20 0 0 {name=p3 lab=ib_sh}
C {ipin.sym} 0 20 0 0 {name=p4 lab=ib_pz}
C {ipin.sym} 0 60 0 0 {name=p5 lab=vref_sh}
C {iopin.sym} 0 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 140 0 0 {name=p7 lab=vss}
T {Pole-zero: Rpz_eff = R N with N = 10 (RPZ into the divider, 1 of 10 unit devices), and Rpz_eff Cd = tau_f = 10 us.} 0 -320 0 0 0.3 0.3 {}
T {Each time constant is res_high_po times unit MIM: Rs Cd = R1 C1 = R3 C3 = 100 ns.} 0 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MQ0 L=1 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l1 lab=ib_sh}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=ib_sh}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l4 lab=vdd}
T {ib_sh termination, 5 units of 1 uA} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MT1 L=1 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l5 lab=tail1}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=ib_sh}
C {lab_pin.sym} 740 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l8 lab=vdd}
T {A1 tail 6 uA} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MS1 L=1 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l9 lab=st1}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=ib_sh}
C {lab_pin.sym} 1060 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vdd}
T {A1 output source 6 uA} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MT2 L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l13 lab=tail2}
C {lab_pin.sym} 1340 0 0 0 {name=l14 lab=ib_sh}
C {lab_pin.sym} 1380 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l16 lab=vdd}
T {A2 tail 8 uA} 1400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MS2 L=1 W=4 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=ib_sh}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vdd}
T {A2 output source 24 uA, sized for the rising edge into the hold capacitor} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MA1 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l21 lab=m1}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=vg1}
C {lab_pin.sym} 420 170 0 0 {name=l23 lab=tail1}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=tail1}
T {lvt pair, weak inversion for headroom at 0.7 V input} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 200 0 0 {name=MA2 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l25 lab=o1}
C {lab_pin.sym} 700 200 0 0 {name=l26 lab=vref_sh}
C {lab_pin.sym} 740 170 0 0 {name=l27 lab=tail1}
C {lab_pin.sym} 740 200 0 0 {name=l28 lab=tail1}
T {lvt pair} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MA3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l29 lab=m1}
C {lab_pin.sym} 1020 200 0 0 {name=l30 lab=m1}
C {lab_pin.sym} 1060 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l32 lab=vss}
T {mirror load, L 8 keeps its gm near a third of the pair's} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 200 0 0 {name=MA4 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 170 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 1340 200 0 0 {name=l34 lab=m1}
C {lab_pin.sym} 1380 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l36 lab=vss}
T {mirror load, L 8 keeps its gm near a third of the pair's} 1400 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MA5 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l37 lab=st1}
C {lab_pin.sym} 1660 200 0 0 {name=l38 lab=o1}
C {lab_pin.sym} 1700 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1700 200 0 0 {name=l40 lab=vss}
T {output driver, density of the load} 1720 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=CC1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l41 lab=z1}
C {lab_pin.sym} 2000 230 0 0 {name=l42 lab=o1}
T {Miller capacitor} 2020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2320 200 0 0 {name=RZ1 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2320 170 0 0 {name=l43 lab=st1}
C {lab_pin.sym} 2320 230 0 0 {name=l44 lab=z1}
C {lab_pin.sym} 2300 200 0 0 {name=l45 lab=vss}
T {nulling resistor} 2340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CD model=cap_mim_m3_1 W=10 L=10 MF=5 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l46 lab=in}
C {lab_pin.sym} 400 430 0 0 {name=l47 lab=p}
T {Cd, 5 units} 420 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 400 0 0 {name=RS L=63.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 370 0 0 {name=l48 lab=p}
C {lab_pin.sym} 720 430 0 0 {name=l49 lab=vg1}
C {lab_pin.sym} 700 400 0 0 {name=l50 lab=vss}
T {Rs, Rs Cd = 100 ns} 740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 400 0 0 {name=R1 L=112.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 370 0 0 {name=l51 lab=vg1}
C {lab_pin.sym} 1040 430 0 0 {name=l52 lab=st1}
C {lab_pin.sym} 1020 400 0 0 {name=l53 lab=vss}
T {R1, R1 C1 = 100 ns} 1060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 400 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=3 spiceprefix=X}
C {lab_pin.sym} 1360 370 0 0 {name=l54 lab=vg1}
C {lab_pin.sym} 1360 430 0 0 {name=l55 lab=st1}
T {C1, 3 units} 1380 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 600 0 0 {name=RPZ L=915 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l56 lab=in}
C {lab_pin.sym} 400 630 0 0 {name=l57 lab=x}
C {lab_pin.sym} 380 600 0 0 {name=l58 lab=vss}
T {R of Rpz, trimmed for Rpz_eff Cd = 10 us} 420 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MP0 L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l59 lab=ib_pz}
C {lab_pin.sym} 700 600 0 0 {name=l60 lab=ib_pz}
C {lab_pin.sym} 740 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 740 600 0 0 {name=l62 lab=vdd}
T {ib_pz termination, 2 units of 1 uA} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MP1 L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l63 lab=x}
C {lab_pin.sym} 1020 600 0 0 {name=l64 lab=ib_pz}
C {lab_pin.sym} 1060 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l66 lab=vdd}
T {divider bias, above the largest resistor current} 1080 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 600 0 0 {name=MP2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 630 0 0 {name=l67 lab=xr}
C {lab_pin.sym} 1340 600 0 0 {name=l68 lab=ib_pz}
C {lab_pin.sym} 1380 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l70 lab=vdd}
T {replica bias, half of Ib} 1400 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=MX0 L=8 W=0.5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l71 lab=x}
C {lab_pin.sym} 1660 600 0 0 {name=l72 lab=x}
C {lab_pin.sym} 1700 630 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1700 600 0 0 {name=l74 lab=vss}
T {divider input, 10 units, sets x near 0.7 V} 1720 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MX1 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l75 lab=y}
C {lab_pin.sym} 1980 600 0 0 {name=l76 lab=x}
C {lab_pin.sym} 2020 630 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l78 lab=vss}
T {divider output, 1 unit} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 600 0 0 {name=MY0 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 630 0 0 {name=l79 lab=y}
C {lab_pin.sym} 2300 600 0 0 {name=l80 lab=y}
C {lab_pin.sym} 2340 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2340 600 0 0 {name=l82 lab=vdd}
T {turns the divided current around} 2360 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 600 0 0 {name=MY1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 630 0 0 {name=l83 lab=p}
C {lab_pin.sym} 2620 600 0 0 {name=l84 lab=y}
C {lab_pin.sym} 2660 570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2660 600 0 0 {name=l86 lab=vdd}
T {into the Cd node} 2680 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MR0 L=8 W=0.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l87 lab=xr}
C {lab_pin.sym} 380 800 0 0 {name=l88 lab=xr}
C {lab_pin.sym} 420 830 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l90 lab=vss}
T {replica input, 5 units at the same density} 440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MR1 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l91 lab=p}
C {lab_pin.sym} 700 800 0 0 {name=l92 lab=xr}
C {lab_pin.sym} 740 830 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 740 800 0 0 {name=l94 lab=vss}
T {removes the bias share Ib/N} 760 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1000 0 0 {name=R2 L=102.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 970 0 0 {name=l95 lab=st1}
C {lab_pin.sym} 400 1030 0 0 {name=l96 lab=vg2}
C {lab_pin.sym} 380 1000 0 0 {name=l97 lab=vss}
T {R2 sets the gain R3/R2} 420 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1000 0 0 {name=R3 L=336.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 970 0 0 {name=l98 lab=vg2}
C {lab_pin.sym} 720 1030 0 0 {name=l99 lab=out}
C {lab_pin.sym} 700 1000 0 0 {name=l100 lab=vss}
T {R3, R3 C3 = 100 ns} 740 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1000 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 0 {name=l101 lab=vg2}
C {lab_pin.sym} 1040 1030 0 0 {name=l102 lab=out}
T {C3, 1 units} 1060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1000 0 0 {name=MB1 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1030 0 0 {name=l103 lab=m2}
C {lab_pin.sym} 1340 1000 0 0 {name=l104 lab=vg2}
C {lab_pin.sym} 1380 970 0 0 {name=l105 lab=tail2}
C {lab_pin.sym} 1380 1000 0 0 {name=l106 lab=tail2}
T {lvt pair} 1400 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1000 0 0 {name=MB2 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 0 {name=l107 lab=o2}
C {lab_pin.sym} 1660 1000 0 0 {name=l108 lab=vref_sh}
C {lab_pin.sym} 1700 970 0 0 {name=l109 lab=tail2}
C {lab_pin.sym} 1700 1000 0 0 {name=l110 lab=tail2}
T {lvt pair} 1720 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MB3 L=8 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l111 lab=m2}
C {lab_pin.sym} 1980 1000 0 0 {name=l112 lab=m2}
C {lab_pin.sym} 2020 1030 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l114 lab=vss}
T {mirror load, L 8 keeps its gm near a third of the pair's} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 1000 0 0 {name=MB4 L=8 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 970 0 0 {name=l115 lab=o2}
C {lab_pin.sym} 2300 1000 0 0 {name=l116 lab=m2}
C {lab_pin.sym} 2340 1030 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2340 1000 0 0 {name=l118 lab=vss}
T {mirror load, L 8 keeps its gm near a third of the pair's} 2360 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1000 0 0 {name=MB5 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 970 0 0 {name=l119 lab=out}
C {lab_pin.sym} 2620 1000 0 0 {name=l120 lab=o2}
C {lab_pin.sym} 2660 1030 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2660 1000 0 0 {name=l122 lab=vss}
T {output driver} 2680 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CC2 model=cap_mim_m3_1 W=10 L=10 MF=2 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l123 lab=z2}
C {lab_pin.sym} 400 1230 0 0 {name=l124 lab=o2}
T {Miller capacitor} 420 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1200 0 0 {name=RZ2 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1170 0 0 {name=l125 lab=out}
C {lab_pin.sym} 720 1230 0 0 {name=l126 lab=z2}
C {lab_pin.sym} 700 1200 0 0 {name=l127 lab=vss}
T {nulling resistor} 740 1140 0 0 0.2 0.2 {}
