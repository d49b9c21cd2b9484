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
C {ipin.sym} 0 100 0 0 {name=p8 lab=tp_trim0}
C {ipin.sym} 0 140 0 0 {name=p9 lab=tp_trim1}
C {ipin.sym} 0 180 0 0 {name=p10 lab=tp_trim2}
C {ipin.sym} 0 220 0 0 {name=p11 lab=tp_trim3}
C {iopin.sym} 0 260 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 300 0 0 {name=p7 lab=vss}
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
C {sky130_fd_pr/res_high_po_0p35.sym} 720 400 0 0 {name=RS L=32.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 370 0 0 {name=l48 lab=p}
C {lab_pin.sym} 720 430 0 0 {name=l49 lab=rsa}
C {lab_pin.sym} 700 400 0 0 {name=l50 lab=vss}
T {Rs, Rs Cd = 100 ns at the nominal code, base segment} 740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 400 0 0 {name=R1 L=57.83 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 370 0 0 {name=l51 lab=r1a}
C {lab_pin.sym} 1040 430 0 0 {name=l52 lab=st1}
C {lab_pin.sym} 1020 400 0 0 {name=l53 lab=vss}
T {R1, R1 C1 = 100 ns at the nominal code, base segment} 1060 340 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1000 0 0 {name=R2 L=52.83 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 970 0 0 {name=l95 lab=st1}
C {lab_pin.sym} 400 1030 0 0 {name=l96 lab=r2a}
C {lab_pin.sym} 380 1000 0 0 {name=l97 lab=vss}
T {R2 sets the gain R3/R2, base segment} 420 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1000 0 0 {name=R3 L=174.41 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 970 0 0 {name=l98 lab=r3a}
C {lab_pin.sym} 720 1030 0 0 {name=l99 lab=out}
C {lab_pin.sym} 700 1000 0 0 {name=l100 lab=vss}
T {R3, R3 C3 = 100 ns at the nominal code, base segment} 740 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1000 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 0 {name=l101 lab=vg2}
C {lab_pin.sym} 1040 1030 0 0 {name=l102 lab=out}
T {C3, 1 units} 1060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1000 0 0 {name=MB1 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1030 0 0 {name=l103 lab=m2}
C {lab_pin.sym} 1340 1000 0 0 {name=l104 lab=vg2}
C {lab_pin.sym} 1380 970 0 0 {name=l105 lab=s2a}
C {lab_pin.sym} 1380 1000 0 0 {name=l106 lab=s2a}
T {lvt pair, source degenerated by RD1} 1400 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1000 0 0 {name=MB2 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 0 {name=l107 lab=o2}
C {lab_pin.sym} 1660 1000 0 0 {name=l108 lab=vref_sh}
C {lab_pin.sym} 1700 970 0 0 {name=l109 lab=s2b}
C {lab_pin.sym} 1700 1000 0 0 {name=l110 lab=s2b}
T {lvt pair, source degenerated by RD2} 1720 940 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 2640 1000 0 0 {name=MB5 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 970 0 0 {name=l119 lab=out}
C {lab_pin.sym} 2620 1000 0 0 {name=l120 lab=o2}
C {lab_pin.sym} 2660 1030 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2660 1000 0 0 {name=l122 lab=vss}
T {output driver, W 20 L 1 loads o2 a quarter as much as W 40 L 2, which keeps the second stage's margin with the smaller CC2} 2680 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CC2 model=cap_mim_m3_1 W=8.16 L=8.16 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l123 lab=z2}
C {lab_pin.sym} 400 1230 0 0 {name=l124 lab=o2}
T {Miller capacitor, a third of two units to follow the degenerated pair's gm} 420 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1200 0 0 {name=RZ2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1170 0 0 {name=l125 lab=out}
C {lab_pin.sym} 720 1230 0 0 {name=l126 lab=z2}
C {lab_pin.sym} 700 1200 0 0 {name=l127 lab=vss}
T {nulling resistor, L 20 keeps the zero in the left half-plane with the smaller CC2} 740 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1200 0 0 {name=RD1 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l500 lab=tail2}
C {lab_pin.sym} 1040 1230 0 0 {name=l501 lab=s2a}
C {lab_pin.sym} 1020 1200 0 0 {name=l502 lab=vss}
T {source degeneration, gm R near 2, so a full-scale pulse keeps the pair out of its tanh limit} 1060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 1200 0 0 {name=RD2 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1170 0 0 {name=l503 lab=tail2}
C {lab_pin.sym} 1360 1230 0 0 {name=l504 lab=s2b}
C {lab_pin.sym} 1340 1200 0 0 {name=l505 lab=vss}
T {matches RD1} 1380 1140 0 0 0.2 0.2 {}
T {Peaking-time trim: every time-setting resistor is a base of 0.52 and binary segments of 0.08, 0.16, 0.32 and 0.64 of its nominal value (lengths less 0.97 um for the heads), each shorted by a transmission gate while its code bit is 0. Code 6 is nominal. From the virtual ground each chain runs through the 0.64, 0.08, 0.16 and 0.32 segments to its base, so the two gates that code 6 closes carry no swing. The gates are low-Vt (the PMOS at its 0.35 um minimum length), because standard devices at 1.7 V and -20 C leave a band near 0.95 V where neither conducts, and a closed gate there at another code adds its resistance to the chain at large swings. Cd and RPZ are never trimmed, so the zero stays at Rpz_eff Cd.} 0 1360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPI0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l201 lab=tb0}
C {lab_pin.sym} 380 1500 0 0 {name=l202 lab=tp_trim0}
C {lab_pin.sym} 420 1470 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 420 1500 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MNI0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l205 lab=tb0}
C {lab_pin.sym} 380 1600 0 0 {name=l206 lab=tp_trim0}
C {lab_pin.sym} 420 1630 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1500 0 0 {name=MPJ0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l209 lab=tq0}
C {lab_pin.sym} 700 1500 0 0 {name=l210 lab=tb0}
C {lab_pin.sym} 740 1470 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 740 1500 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1600 0 0 {name=MNJ0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1570 0 0 {name=l213 lab=tq0}
C {lab_pin.sym} 700 1600 0 0 {name=l214 lab=tb0}
C {lab_pin.sym} 740 1630 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 740 1600 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1500 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 0 {name=l217 lab=tb1}
C {lab_pin.sym} 1020 1500 0 0 {name=l218 lab=tp_trim1}
C {lab_pin.sym} 1060 1470 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1060 1500 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l221 lab=tb1}
C {lab_pin.sym} 1020 1600 0 0 {name=l222 lab=tp_trim1}
C {lab_pin.sym} 1060 1630 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1060 1600 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1500 0 0 {name=MPJ1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1530 0 0 {name=l225 lab=tq1}
C {lab_pin.sym} 1340 1500 0 0 {name=l226 lab=tb1}
C {lab_pin.sym} 1380 1470 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1380 1500 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1600 0 0 {name=MNJ1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1570 0 0 {name=l229 lab=tq1}
C {lab_pin.sym} 1340 1600 0 0 {name=l230 lab=tb1}
C {lab_pin.sym} 1380 1630 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1380 1600 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1500 0 0 {name=MPI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 0 {name=l233 lab=tb2}
C {lab_pin.sym} 1660 1500 0 0 {name=l234 lab=tp_trim2}
C {lab_pin.sym} 1700 1470 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1700 1500 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1600 0 0 {name=MNI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 0 {name=l237 lab=tb2}
C {lab_pin.sym} 1660 1600 0 0 {name=l238 lab=tp_trim2}
C {lab_pin.sym} 1700 1630 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1700 1600 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=MPJ2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l241 lab=tq2}
C {lab_pin.sym} 1980 1500 0 0 {name=l242 lab=tb2}
C {lab_pin.sym} 2020 1470 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 2020 1500 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=MNJ2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l245 lab=tq2}
C {lab_pin.sym} 1980 1600 0 0 {name=l246 lab=tb2}
C {lab_pin.sym} 2020 1630 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 2020 1600 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2320 1500 0 0 {name=MPI3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 1530 0 0 {name=l249 lab=tb3}
C {lab_pin.sym} 2300 1500 0 0 {name=l250 lab=tp_trim3}
C {lab_pin.sym} 2340 1470 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 2340 1500 0 0 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2320 1600 0 0 {name=MNI3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 1570 0 0 {name=l253 lab=tb3}
C {lab_pin.sym} 2300 1600 0 0 {name=l254 lab=tp_trim3}
C {lab_pin.sym} 2340 1630 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2340 1600 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2640 1500 0 0 {name=MPJ3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 1530 0 0 {name=l257 lab=tq3}
C {lab_pin.sym} 2620 1500 0 0 {name=l258 lab=tb3}
C {lab_pin.sym} 2660 1470 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 2660 1500 0 0 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1600 0 0 {name=MNJ3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 1570 0 0 {name=l261 lab=tq3}
C {lab_pin.sym} 2620 1600 0 0 {name=l262 lab=tb3}
C {lab_pin.sym} 2660 1630 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 2660 1600 0 0 {name=l264 lab=vss}
T {code inverters: tb is the inverted bit, tq the buffered bit} 400 1420 0 0 0.2 0.2 {}
T {RS segments and their switches} 400 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2320 1800 0 0 {name=RST0 L=4.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2320 1770 0 0 {name=l265 lab=rsc}
C {lab_pin.sym} 2320 1830 0 0 {name=l266 lab=rsd}
C {lab_pin.sym} 2300 1800 0 0 {name=l267 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 1800 0 0 {name=MNRS0 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 1770 0 0 {name=l268 lab=rsc}
C {lab_pin.sym} 2620 1800 0 0 {name=l269 lab=tb0}
C {lab_pin.sym} 2660 1830 0 0 {name=l270 lab=rsd}
C {lab_pin.sym} 2660 1800 0 0 {name=l271 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 1800 0 0 {name=MPRS0 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 1830 0 0 {name=l272 lab=rsc}
C {lab_pin.sym} 2940 1800 0 0 {name=l273 lab=tq0}
C {lab_pin.sym} 2980 1770 0 0 {name=l274 lab=rsd}
C {lab_pin.sym} 2980 1800 0 0 {name=l275 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 1800 0 0 {name=RST1 L=9.39 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1770 0 0 {name=l276 lab=rsb}
C {lab_pin.sym} 1360 1830 0 0 {name=l277 lab=rsc}
C {lab_pin.sym} 1340 1800 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1800 0 0 {name=MNRS1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 0 {name=l279 lab=rsb}
C {lab_pin.sym} 1660 1800 0 0 {name=l280 lab=tb1}
C {lab_pin.sym} 1700 1830 0 0 {name=l281 lab=rsc}
C {lab_pin.sym} 1700 1800 0 0 {name=l282 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1800 0 0 {name=MPRS1 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 0 {name=l283 lab=rsb}
C {lab_pin.sym} 1980 1800 0 0 {name=l284 lab=tq1}
C {lab_pin.sym} 2020 1770 0 0 {name=l285 lab=rsc}
C {lab_pin.sym} 2020 1800 0 0 {name=l286 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1800 0 0 {name=RST2 L=19.75 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1770 0 0 {name=l287 lab=rsa}
C {lab_pin.sym} 400 1830 0 0 {name=l288 lab=rsb}
C {lab_pin.sym} 380 1800 0 0 {name=l289 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1800 0 0 {name=MNRS2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1770 0 0 {name=l290 lab=rsa}
C {lab_pin.sym} 700 1800 0 0 {name=l291 lab=tb2}
C {lab_pin.sym} 740 1830 0 0 {name=l292 lab=rsb}
C {lab_pin.sym} 740 1800 0 0 {name=l293 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1800 0 0 {name=MPRS2 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 0 {name=l294 lab=rsa}
C {lab_pin.sym} 1020 1800 0 0 {name=l295 lab=tq2}
C {lab_pin.sym} 1060 1770 0 0 {name=l296 lab=rsb}
C {lab_pin.sym} 1060 1800 0 0 {name=l297 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 3280 1800 0 0 {name=RST3 L=40.48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3280 1770 0 0 {name=l298 lab=rsd}
C {lab_pin.sym} 3280 1830 0 0 {name=l299 lab=vg1}
C {lab_pin.sym} 3260 1800 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1800 0 0 {name=MNRS3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 1770 0 0 {name=l301 lab=rsd}
C {lab_pin.sym} 3580 1800 0 0 {name=l302 lab=tb3}
C {lab_pin.sym} 3620 1830 0 0 {name=l303 lab=vg1}
C {lab_pin.sym} 3620 1800 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 1800 0 0 {name=MPRS3 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3940 1830 0 0 {name=l305 lab=rsd}
C {lab_pin.sym} 3900 1800 0 0 {name=l306 lab=tq3}
C {lab_pin.sym} 3940 1770 0 0 {name=l307 lab=vg1}
C {lab_pin.sym} 3940 1800 0 0 {name=l308 lab=vdd}
T {R1 segments and their switches} 400 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2320 2000 0 0 {name=R1T0 L=8.08 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2320 1970 0 0 {name=l309 lab=r1c}
C {lab_pin.sym} 2320 2030 0 0 {name=l310 lab=r1d}
C {lab_pin.sym} 2300 2000 0 0 {name=l311 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 2000 0 0 {name=MNR10 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 1970 0 0 {name=l312 lab=r1c}
C {lab_pin.sym} 2620 2000 0 0 {name=l313 lab=tb0}
C {lab_pin.sym} 2660 2030 0 0 {name=l314 lab=r1d}
C {lab_pin.sym} 2660 2000 0 0 {name=l315 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 2000 0 0 {name=MPR10 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 2030 0 0 {name=l316 lab=r1c}
C {lab_pin.sym} 2940 2000 0 0 {name=l317 lab=tq0}
C {lab_pin.sym} 2980 1970 0 0 {name=l318 lab=r1d}
C {lab_pin.sym} 2980 2000 0 0 {name=l319 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 2000 0 0 {name=R1T1 L=17.13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1970 0 0 {name=l320 lab=r1b}
C {lab_pin.sym} 1360 2030 0 0 {name=l321 lab=r1c}
C {lab_pin.sym} 1340 2000 0 0 {name=l322 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 2000 0 0 {name=MNR11 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1970 0 0 {name=l323 lab=r1b}
C {lab_pin.sym} 1660 2000 0 0 {name=l324 lab=tb1}
C {lab_pin.sym} 1700 2030 0 0 {name=l325 lab=r1c}
C {lab_pin.sym} 1700 2000 0 0 {name=l326 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2000 0 0 {name=MPR11 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 0 {name=l327 lab=r1b}
C {lab_pin.sym} 1980 2000 0 0 {name=l328 lab=tq1}
C {lab_pin.sym} 2020 1970 0 0 {name=l329 lab=r1c}
C {lab_pin.sym} 2020 2000 0 0 {name=l330 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2000 0 0 {name=R1T2 L=35.22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1970 0 0 {name=l331 lab=r1a}
C {lab_pin.sym} 400 2030 0 0 {name=l332 lab=r1b}
C {lab_pin.sym} 380 2000 0 0 {name=l333 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2000 0 0 {name=MNR12 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1970 0 0 {name=l334 lab=r1a}
C {lab_pin.sym} 700 2000 0 0 {name=l335 lab=tb2}
C {lab_pin.sym} 740 2030 0 0 {name=l336 lab=r1b}
C {lab_pin.sym} 740 2000 0 0 {name=l337 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2000 0 0 {name=MPR12 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2030 0 0 {name=l338 lab=r1a}
C {lab_pin.sym} 1020 2000 0 0 {name=l339 lab=tq2}
C {lab_pin.sym} 1060 1970 0 0 {name=l340 lab=r1b}
C {lab_pin.sym} 1060 2000 0 0 {name=l341 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 3280 2000 0 0 {name=R1T3 L=71.39 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3280 1970 0 0 {name=l342 lab=r1d}
C {lab_pin.sym} 3280 2030 0 0 {name=l343 lab=vg1}
C {lab_pin.sym} 3260 2000 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 2000 0 0 {name=MNR13 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 1970 0 0 {name=l345 lab=r1d}
C {lab_pin.sym} 3580 2000 0 0 {name=l346 lab=tb3}
C {lab_pin.sym} 3620 2030 0 0 {name=l347 lab=vg1}
C {lab_pin.sym} 3620 2000 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 2000 0 0 {name=MPR13 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3940 2030 0 0 {name=l349 lab=r1d}
C {lab_pin.sym} 3900 2000 0 0 {name=l350 lab=tq3}
C {lab_pin.sym} 3940 1970 0 0 {name=l351 lab=vg1}
C {lab_pin.sym} 3940 2000 0 0 {name=l352 lab=vdd}
T {R2 segments and their switches} 400 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2320 2200 0 0 {name=R2T0 L=7.30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2320 2170 0 0 {name=l353 lab=r2c}
C {lab_pin.sym} 2320 2230 0 0 {name=l354 lab=r2d}
C {lab_pin.sym} 2300 2200 0 0 {name=l355 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 2200 0 0 {name=MNR20 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 2170 0 0 {name=l356 lab=r2c}
C {lab_pin.sym} 2620 2200 0 0 {name=l357 lab=tb0}
C {lab_pin.sym} 2660 2230 0 0 {name=l358 lab=r2d}
C {lab_pin.sym} 2660 2200 0 0 {name=l359 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 2200 0 0 {name=MPR20 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 2230 0 0 {name=l360 lab=r2c}
C {lab_pin.sym} 2940 2200 0 0 {name=l361 lab=tq0}
C {lab_pin.sym} 2980 2170 0 0 {name=l362 lab=r2d}
C {lab_pin.sym} 2980 2200 0 0 {name=l363 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 2200 0 0 {name=R2T1 L=15.58 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 2170 0 0 {name=l364 lab=r2b}
C {lab_pin.sym} 1360 2230 0 0 {name=l365 lab=r2c}
C {lab_pin.sym} 1340 2200 0 0 {name=l366 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 2200 0 0 {name=MNR21 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 2170 0 0 {name=l367 lab=r2b}
C {lab_pin.sym} 1660 2200 0 0 {name=l368 lab=tb1}
C {lab_pin.sym} 1700 2230 0 0 {name=l369 lab=r2c}
C {lab_pin.sym} 1700 2200 0 0 {name=l370 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2200 0 0 {name=MPR21 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2230 0 0 {name=l371 lab=r2b}
C {lab_pin.sym} 1980 2200 0 0 {name=l372 lab=tq1}
C {lab_pin.sym} 2020 2170 0 0 {name=l373 lab=r2c}
C {lab_pin.sym} 2020 2200 0 0 {name=l374 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2200 0 0 {name=R2T2 L=32.14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2170 0 0 {name=l375 lab=r2a}
C {lab_pin.sym} 400 2230 0 0 {name=l376 lab=r2b}
C {lab_pin.sym} 380 2200 0 0 {name=l377 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2200 0 0 {name=MNR22 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2170 0 0 {name=l378 lab=r2a}
C {lab_pin.sym} 700 2200 0 0 {name=l379 lab=tb2}
C {lab_pin.sym} 740 2230 0 0 {name=l380 lab=r2b}
C {lab_pin.sym} 740 2200 0 0 {name=l381 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2200 0 0 {name=MPR22 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2230 0 0 {name=l382 lab=r2a}
C {lab_pin.sym} 1020 2200 0 0 {name=l383 lab=tq2}
C {lab_pin.sym} 1060 2170 0 0 {name=l384 lab=r2b}
C {lab_pin.sym} 1060 2200 0 0 {name=l385 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 3280 2200 0 0 {name=R2T3 L=65.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3280 2170 0 0 {name=l386 lab=r2d}
C {lab_pin.sym} 3280 2230 0 0 {name=l387 lab=vg2}
C {lab_pin.sym} 3260 2200 0 0 {name=l388 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 2200 0 0 {name=MNR23 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 2170 0 0 {name=l389 lab=r2d}
C {lab_pin.sym} 3580 2200 0 0 {name=l390 lab=tb3}
C {lab_pin.sym} 3620 2230 0 0 {name=l391 lab=vg2}
C {lab_pin.sym} 3620 2200 0 0 {name=l392 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 2200 0 0 {name=MPR23 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3940 2230 0 0 {name=l393 lab=r2d}
C {lab_pin.sym} 3900 2200 0 0 {name=l394 lab=tq3}
C {lab_pin.sym} 3940 2170 0 0 {name=l395 lab=vg2}
C {lab_pin.sym} 3940 2200 0 0 {name=l396 lab=vdd}
T {R3 segments and their switches} 400 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2320 2400 0 0 {name=R3T0 L=26.01 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2320 2370 0 0 {name=l397 lab=r3c}
C {lab_pin.sym} 2320 2430 0 0 {name=l398 lab=r3d}
C {lab_pin.sym} 2300 2400 0 0 {name=l399 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 2400 0 0 {name=MNR30 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 2370 0 0 {name=l400 lab=r3c}
C {lab_pin.sym} 2620 2400 0 0 {name=l401 lab=tb0}
C {lab_pin.sym} 2660 2430 0 0 {name=l402 lab=r3d}
C {lab_pin.sym} 2660 2400 0 0 {name=l403 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 2400 0 0 {name=MPR30 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 2430 0 0 {name=l404 lab=r3c}
C {lab_pin.sym} 2940 2400 0 0 {name=l405 lab=tq0}
C {lab_pin.sym} 2980 2370 0 0 {name=l406 lab=r3d}
C {lab_pin.sym} 2980 2400 0 0 {name=l407 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 2400 0 0 {name=R3T1 L=52.99 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 2370 0 0 {name=l408 lab=r3b}
C {lab_pin.sym} 1360 2430 0 0 {name=l409 lab=r3c}
C {lab_pin.sym} 1340 2400 0 0 {name=l410 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 2400 0 0 {name=MNR31 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 0 {name=l411 lab=r3b}
C {lab_pin.sym} 1660 2400 0 0 {name=l412 lab=tb1}
C {lab_pin.sym} 1700 2430 0 0 {name=l413 lab=r3c}
C {lab_pin.sym} 1700 2400 0 0 {name=l414 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2400 0 0 {name=MPR31 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 0 {name=l415 lab=r3b}
C {lab_pin.sym} 1980 2400 0 0 {name=l416 lab=tq1}
C {lab_pin.sym} 2020 2370 0 0 {name=l417 lab=r3c}
C {lab_pin.sym} 2020 2400 0 0 {name=l418 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2400 0 0 {name=R3T2 L=106.96 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2370 0 0 {name=l419 lab=r3a}
C {lab_pin.sym} 400 2430 0 0 {name=l420 lab=r3b}
C {lab_pin.sym} 380 2400 0 0 {name=l421 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2400 0 0 {name=MNR32 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2370 0 0 {name=l422 lab=r3a}
C {lab_pin.sym} 700 2400 0 0 {name=l423 lab=tb2}
C {lab_pin.sym} 740 2430 0 0 {name=l424 lab=r3b}
C {lab_pin.sym} 740 2400 0 0 {name=l425 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2400 0 0 {name=MPR32 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2430 0 0 {name=l426 lab=r3a}
C {lab_pin.sym} 1020 2400 0 0 {name=l427 lab=tq2}
C {lab_pin.sym} 1060 2370 0 0 {name=l428 lab=r3b}
C {lab_pin.sym} 1060 2400 0 0 {name=l429 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 3280 2400 0 0 {name=R3T3 L=214.88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3280 2370 0 0 {name=l430 lab=r3d}
C {lab_pin.sym} 3280 2430 0 0 {name=l431 lab=vg2}
C {lab_pin.sym} 3260 2400 0 0 {name=l432 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 2400 0 0 {name=MNR33 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 2370 0 0 {name=l433 lab=r3d}
C {lab_pin.sym} 3580 2400 0 0 {name=l434 lab=tb3}
C {lab_pin.sym} 3620 2430 0 0 {name=l435 lab=vg2}
C {lab_pin.sym} 3620 2400 0 0 {name=l436 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 2400 0 0 {name=MPR33 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3940 2430 0 0 {name=l437 lab=r3d}
C {lab_pin.sym} 3900 2400 0 0 {name=l438 lab=tq3}
C {lab_pin.sym} 3940 2370 0 0 {name=l439 lab=vg2}
C {lab_pin.sym} 3940 2400 0 0 {name=l440 lab=vdd}
