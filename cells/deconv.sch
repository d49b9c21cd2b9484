v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MB0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {ib_dec diode, 5 uA} 440 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 230 0 0 {name=l1 lab=ib_dec}
C {lab_pin.sym} 380 200 0 0 {name=l2 lab=ib_dec}
C {lab_pin.sym} 420 170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MB1 L=1 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {summing OTA tail, 16 uA} 840 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 230 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 780 200 0 0 {name=l6 lab=ib_dec}
C {lab_pin.sym} 820 170 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MB2 L=1 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {class-AB pull-up, 16 uA quiescent} 1240 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 230 0 0 {name=l9 lab=out}
C {lab_pin.sym} 1180 200 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 1220 170 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=MB3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {NMOS bias branch, 1 uA} 1640 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 230 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 1580 200 0 0 {name=l14 lab=ib_dec}
C {lab_pin.sym} 1620 170 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1620 200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MB4 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NMOS bias diode, wide so the tails sit in weak inversion} 2040 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 170 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 1980 200 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 2020 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 200 0 0 {name=M1 L=0.5 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {input pair in moderate inversion, gm well above the loads for noise} 2440 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 230 0 0 {name=l21 lab=dm}
C {lab_pin.sym} 2380 200 0 0 {name=l22 lab=sum}
C {lab_pin.sym} 2420 170 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 2420 200 0 0 {name=l24 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 200 0 0 {name=M2 L=0.5 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 230 0 0 {name=l25 lab=stage1}
C {lab_pin.sym} 2780 200 0 0 {name=l26 lab=vref_dec}
C {lab_pin.sym} 2820 170 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 2820 200 0 0 {name=l28 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 200 0 0 {name=M3 L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {mirror load, low Vt and W 12 leave the input pair 150 mV out of triode at ff 85 C} 3240 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 170 0 0 {name=l29 lab=dm}
C {lab_pin.sym} 3180 200 0 0 {name=l30 lab=dm}
C {lab_pin.sym} 3220 230 0 0 {name=l31 lab=s3}
C {lab_pin.sym} 3220 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M4 L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l33 lab=stage1}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=dm}
C {lab_pin.sym} 420 630 0 0 {name=l35 lab=s4}
C {lab_pin.sym} 420 600 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M5 L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output sink, its Vgs sets stage1 near the drain of M3} 840 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l37 lab=out}
C {lab_pin.sym} 780 600 0 0 {name=l38 lab=stage1}
C {lab_pin.sym} 820 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CC model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {Miller capacitor} 1240 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 0 {name=l41 lab=stage1}
C {lab_pin.sym} 1200 630 0 0 {name=l42 lab=cz}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 600 0 0 {name=RZ L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
T {zero below crossover, L 22 sets bypass phase margin with the wider input pair} 1640 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 570 0 0 {name=l43 lab=cz}
C {lab_pin.sym} 1600 630 0 0 {name=l44 lab=out}
C {lab_pin.sym} 1580 600 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CCB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {added in bypass, where the loop has 2.2 times the feedback} 2040 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 570 0 0 {name=l46 lab=stage1}
C {lab_pin.sym} 2000 630 0 0 {name=l47 lab=cb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 600 0 0 {name=SCBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l48 lab=cb}
C {lab_pin.sym} 2380 600 0 0 {name=l49 lab=bypass}
C {lab_pin.sym} 2420 630 0 0 {name=l50 lab=cz}
C {lab_pin.sym} 2420 600 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 600 0 0 {name=SCBP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 630 0 0 {name=l52 lab=cb}
C {lab_pin.sym} 2780 600 0 0 {name=l53 lab=bypass_b}
C {lab_pin.sym} 2820 570 0 0 {name=l54 lab=cz}
C {lab_pin.sym} 2820 600 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 600 0 0 {name=CIN model=cap_mim_m3_1 W=4.3 L=4.3 MF=26 spiceprefix=X}
T {Cin 26 units, DC gain of one} 3240 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 3200 570 0 0 {name=l56 lab=sum}
C {lab_pin.sym} 3200 630 0 0 {name=l57 lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=CK0 model=cap_mim_m3_1 W=4.3 L=4.3 MF=12 spiceprefix=X}
T {K0 12 units} 440 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 970 0 0 {name=l58 lab=sum}
C {lab_pin.sym} 400 1030 0 0 {name=l59 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=CK1 model=cap_mim_m3_1 W=4.3 L=4.3 MF=5 spiceprefix=X}
T {K1 5 units} 840 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 970 0 0 {name=l60 lab=sum}
C {lab_pin.sym} 800 1030 0 0 {name=l61 lab=k1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CK2 model=cap_mim_m3_1 W=4.3 L=4.3 MF=9 spiceprefix=X}
T {K2 9 units} 1240 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 970 0 0 {name=l62 lab=sum}
C {lab_pin.sym} 1200 1030 0 0 {name=l63 lab=k2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1000 0 0 {name=ML1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {pseudo-resistor leak, far above 1 ms} 1640 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1030 0 0 {name=l64 lab=leak}
C {lab_pin.sym} 1580 1000 0 0 {name=l65 lab=leak}
C {lab_pin.sym} 1620 970 0 0 {name=l66 lab=out}
C {lab_pin.sym} 1620 1000 0 0 {name=l67 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1000 0 0 {name=ML2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 0 {name=l68 lab=leak}
C {lab_pin.sym} 1980 1000 0 0 {name=l69 lab=leak}
C {lab_pin.sym} 2020 970 0 0 {name=l70 lab=sum}
C {lab_pin.sym} 2020 1000 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1000 0 0 {name=MI1A L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, weak inversion keeps 1/gm small against R} 2440 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 970 0 0 {name=l72 lab=d1}
C {lab_pin.sym} 2380 1000 0 0 {name=l73 lab=out}
C {lab_pin.sym} 2420 1030 0 0 {name=l74 lab=s1a}
C {lab_pin.sym} 2420 1000 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1000 0 0 {name=MI1B L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l76 lab=lp1}
C {lab_pin.sym} 2780 1000 0 0 {name=l77 lab=lp1}
C {lab_pin.sym} 2820 1030 0 0 {name=l78 lab=s1b}
C {lab_pin.sym} 2820 1000 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 1000 0 0 {name=RT1 L=510 model=res_high_po_0p35 spiceprefix=X mult=1}
T {sets T1 with CT1, linear past 1.0 V, L 510 trims the extracted T1 to 0.49 us} 3240 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 3200 970 0 0 {name=l80 lab=s1a}
C {lab_pin.sym} 3200 1030 0 0 {name=l81 lab=s1b}
C {lab_pin.sym} 3180 1000 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MT1A L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail 2 uA each side, W 16 keeps Vdsat 50 mV under Vds at ss 1.7 V} 440 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1370 0 0 {name=l83 lab=s1a}
C {lab_pin.sym} 380 1400 0 0 {name=l84 lab=nbias}
C {lab_pin.sym} 420 1430 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MT1B L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l87 lab=s1b}
C {lab_pin.sym} 780 1400 0 0 {name=l88 lab=nbias}
C {lab_pin.sym} 820 1430 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 820 1400 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1400 0 0 {name=MP1A L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {L 4 puts the mirror pole near 5 MHz, so common tail noise cancels in band} 1240 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1430 0 0 {name=l91 lab=d1}
C {lab_pin.sym} 1180 1400 0 0 {name=l92 lab=d1}
C {lab_pin.sym} 1220 1370 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1220 1400 0 0 {name=l94 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1400 0 0 {name=MP1B L=4 W=19.75 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W 19.75 against 20 offsets most of its larger Vds, lp1 sits 7 mV above out at tt} 1640 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1430 0 0 {name=l95 lab=lp1}
C {lab_pin.sym} 1580 1400 0 0 {name=l96 lab=d1}
C {lab_pin.sym} 1620 1370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1620 1400 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1400 0 0 {name=CT1 model=cap_mim_m3_1 W=4.3 L=4.3 MF=27 spiceprefix=X}
T {section capacitor, CK1 adds to it, 27 units since the drawn plates and wiring add about 18% to T1} 2040 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1370 0 0 {name=l99 lab=lp1}
C {lab_pin.sym} 2000 1430 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1400 0 0 {name=SL1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {normal: K1 plate on lowpass} 2440 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1370 0 0 {name=l101 lab=lp1}
C {lab_pin.sym} 2380 1400 0 0 {name=l102 lab=bypass_b}
C {lab_pin.sym} 2420 1430 0 0 {name=l103 lab=k1}
C {lab_pin.sym} 2420 1400 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1400 0 0 {name=SL1P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1430 0 0 {name=l105 lab=lp1}
C {lab_pin.sym} 2780 1400 0 0 {name=l106 lab=bypass}
C {lab_pin.sym} 2820 1370 0 0 {name=l107 lab=k1}
C {lab_pin.sym} 2820 1400 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1400 0 0 {name=SO1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {bypass: K1 plate on out} 3240 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 1370 0 0 {name=l109 lab=out}
C {lab_pin.sym} 3180 1400 0 0 {name=l110 lab=bypass}
C {lab_pin.sym} 3220 1430 0 0 {name=l111 lab=k1}
C {lab_pin.sym} 3220 1400 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=SO1P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1830 0 0 {name=l113 lab=out}
C {lab_pin.sym} 380 1800 0 0 {name=l114 lab=bypass_b}
C {lab_pin.sym} 420 1770 0 0 {name=l115 lab=k1}
C {lab_pin.sym} 420 1800 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1800 0 0 {name=SC1N L=4.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clamp: lowpass tied to out, long L isolates its capacitor} 840 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1770 0 0 {name=l117 lab=lp1}
C {lab_pin.sym} 780 1800 0 0 {name=l118 lab=clamp}
C {lab_pin.sym} 820 1830 0 0 {name=l119 lab=out}
C {lab_pin.sym} 820 1800 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=SC1P L=4.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l121 lab=lp1}
C {lab_pin.sym} 1180 1800 0 0 {name=l122 lab=clamp_b}
C {lab_pin.sym} 1220 1770 0 0 {name=l123 lab=out}
C {lab_pin.sym} 1220 1800 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1800 0 0 {name=MI2A L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, weak inversion keeps 1/gm small against R} 1640 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1770 0 0 {name=l125 lab=d2}
C {lab_pin.sym} 1580 1800 0 0 {name=l126 lab=out}
C {lab_pin.sym} 1620 1830 0 0 {name=l127 lab=s2a}
C {lab_pin.sym} 1620 1800 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1800 0 0 {name=MI2B L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l129 lab=lp2}
C {lab_pin.sym} 1980 1800 0 0 {name=l130 lab=lp2}
C {lab_pin.sym} 2020 1830 0 0 {name=l131 lab=s2b}
C {lab_pin.sym} 2020 1800 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 1800 0 0 {name=RT2 L=1200 model=res_high_po_0p35 spiceprefix=X mult=1}
T {sets T2 with CT2, linear past 1.3 V, L 1200 trims the extracted T2 to 4.50 us} 2440 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 1770 0 0 {name=l133 lab=s2a}
C {lab_pin.sym} 2400 1830 0 0 {name=l134 lab=s2b}
C {lab_pin.sym} 2380 1800 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1800 0 0 {name=MT2A L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail 1 uA each side, same unit as MB4} 2840 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1770 0 0 {name=l136 lab=s2a}
C {lab_pin.sym} 2780 1800 0 0 {name=l137 lab=nbias}
C {lab_pin.sym} 2820 1830 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 2820 1800 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1800 0 0 {name=MT2B L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1770 0 0 {name=l140 lab=s2b}
C {lab_pin.sym} 3180 1800 0 0 {name=l141 lab=nbias}
C {lab_pin.sym} 3220 1830 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 3220 1800 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2200 0 0 {name=MP2A L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {L 4 puts the mirror pole near 5 MHz, so common tail noise cancels in band} 440 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2230 0 0 {name=l144 lab=d2}
C {lab_pin.sym} 380 2200 0 0 {name=l145 lab=d2}
C {lab_pin.sym} 420 2170 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 420 2200 0 0 {name=l147 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2200 0 0 {name=MP2B L=4 W=19.65 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W 19.65 against 20 offsets most of its larger Vds, lp2 sits 11 mV above out at tt} 840 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2230 0 0 {name=l148 lab=lp2}
C {lab_pin.sym} 780 2200 0 0 {name=l149 lab=d2}
C {lab_pin.sym} 820 2170 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 820 2200 0 0 {name=l151 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2200 0 0 {name=CT2 model=cap_mim_m3_1 W=4.3 L=4.3 MF=126 spiceprefix=X}
T {section capacitor, CK2 adds to it, 126 units since the drawn plates and wiring add about 14% to T2} 1240 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2170 0 0 {name=l152 lab=lp2}
C {lab_pin.sym} 1200 2230 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2200 0 0 {name=SL2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {normal: K2 plate on lowpass} 1640 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2170 0 0 {name=l154 lab=lp2}
C {lab_pin.sym} 1580 2200 0 0 {name=l155 lab=bypass_b}
C {lab_pin.sym} 1620 2230 0 0 {name=l156 lab=k2}
C {lab_pin.sym} 1620 2200 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2200 0 0 {name=SL2P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2230 0 0 {name=l158 lab=lp2}
C {lab_pin.sym} 1980 2200 0 0 {name=l159 lab=bypass}
C {lab_pin.sym} 2020 2170 0 0 {name=l160 lab=k2}
C {lab_pin.sym} 2020 2200 0 0 {name=l161 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2200 0 0 {name=SO2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {bypass: K2 plate on out} 2440 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 2170 0 0 {name=l162 lab=out}
C {lab_pin.sym} 2380 2200 0 0 {name=l163 lab=bypass}
C {lab_pin.sym} 2420 2230 0 0 {name=l164 lab=k2}
C {lab_pin.sym} 2420 2200 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 2200 0 0 {name=SO2P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 2230 0 0 {name=l166 lab=out}
C {lab_pin.sym} 2780 2200 0 0 {name=l167 lab=bypass_b}
C {lab_pin.sym} 2820 2170 0 0 {name=l168 lab=k2}
C {lab_pin.sym} 2820 2200 0 0 {name=l169 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 2200 0 0 {name=SC2N L=4.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {clamp: lowpass tied to out, long L isolates its capacitor} 3240 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 2170 0 0 {name=l170 lab=lp2}
C {lab_pin.sym} 3180 2200 0 0 {name=l171 lab=clamp}
C {lab_pin.sym} 3220 2230 0 0 {name=l172 lab=out}
C {lab_pin.sym} 3220 2200 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2600 0 0 {name=SC2P L=4.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2630 0 0 {name=l174 lab=lp2}
C {lab_pin.sym} 380 2600 0 0 {name=l175 lab=clamp_b}
C {lab_pin.sym} 420 2570 0 0 {name=l176 lab=out}
C {lab_pin.sym} 420 2600 0 0 {name=l177 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2600 0 0 {name=MRC1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {about 1 MOhm with MRC2, keeps the clamped loop's feedback capacitive at its crossover} 840 2520 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2570 0 0 {name=l178 lab=out}
C {lab_pin.sym} 780 2600 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 820 2630 0 0 {name=l180 lab=rcm}
C {lab_pin.sym} 820 2600 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MRC2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l182 lab=rcm}
C {lab_pin.sym} 1180 2600 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1220 2630 0 0 {name=l184 lab=mid}
C {lab_pin.sym} 1220 2600 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2600 0 0 {name=SCSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum size, little charge onto sum} 1640 2520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2570 0 0 {name=l186 lab=mid}
C {lab_pin.sym} 1580 2600 0 0 {name=l187 lab=clamp}
C {lab_pin.sym} 1620 2630 0 0 {name=l188 lab=sum}
C {lab_pin.sym} 1620 2600 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2600 0 0 {name=SCSP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2630 0 0 {name=l190 lab=mid}
C {lab_pin.sym} 1980 2600 0 0 {name=l191 lab=clamp_b}
C {lab_pin.sym} 2020 2570 0 0 {name=l192 lab=sum}
C {lab_pin.sym} 2020 2600 0 0 {name=l193 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2600 0 0 {name=MIC1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clamp inverter} 2440 2520 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 2630 0 0 {name=l194 lab=clamp_b}
C {lab_pin.sym} 2380 2600 0 0 {name=l195 lab=clamp}
C {lab_pin.sym} 2420 2570 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 2420 2600 0 0 {name=l197 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2600 0 0 {name=MIC2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2570 0 0 {name=l198 lab=clamp_b}
C {lab_pin.sym} 2780 2600 0 0 {name=l199 lab=clamp}
C {lab_pin.sym} 2820 2630 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 2820 2600 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 2600 0 0 {name=MIB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bypass inverter} 3240 2520 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 2630 0 0 {name=l202 lab=bypass_b}
C {lab_pin.sym} 3180 2600 0 0 {name=l203 lab=bypass}
C {lab_pin.sym} 3220 2570 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 3220 2600 0 0 {name=l205 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3000 0 0 {name=MIB2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l206 lab=bypass_b}
C {lab_pin.sym} 380 3000 0 0 {name=l207 lab=bypass}
C {lab_pin.sym} 420 3030 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 420 3000 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3000 0 0 {name=CQ model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {couples stage1 onto the pull-up gate for class-AB drive} 840 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 2970 0 0 {name=l210 lab=stage1}
C {lab_pin.sym} 800 3030 0 0 {name=l211 lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=MRQ L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {about 1 MOhm, pull-up gate returns to its bias in about 1 us} 1240 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2970 0 0 {name=l212 lab=ib_dec}
C {lab_pin.sym} 1180 3000 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 1220 3030 0 0 {name=l214 lab=pg}
C {lab_pin.sym} 1220 3000 0 0 {name=l215 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3000 0 0 {name=SPG L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {restores pg to its bias while the clamp is closed, a PMOS passes ib_dec at ss 1.7 V} 1640 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2970 0 0 {name=l216 lab=ib_dec}
C {lab_pin.sym} 1580 3000 0 0 {name=l217 lab=clamp_b}
C {lab_pin.sym} 1620 3030 0 0 {name=l218 lab=pg}
C {lab_pin.sym} 1620 3000 0 0 {name=l219 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 3000 0 0 {name=RS3 L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
T {about 20 kOhm, load gm near 40 uS against 120 uS of the pair} 2040 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2970 0 0 {name=l220 lab=s3}
C {lab_pin.sym} 2000 3030 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1980 3000 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 3000 0 0 {name=RS4 L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 2970 0 0 {name=l223 lab=s4}
C {lab_pin.sym} 2400 3030 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 2380 3000 0 0 {name=l225 lab=vss}
C {ipin.sym} 0 100 0 0 {name=p1 lab=in}
C {opin.sym} 0 140 0 0 {name=p2 lab=out}
C {ipin.sym} 0 180 0 0 {name=p3 lab=clamp}
C {ipin.sym} 0 220 0 0 {name=p4 lab=bypass}
C {iopin.sym} 0 260 0 0 {name=p5 lab=ib_dec}
C {ipin.sym} 0 300 0 0 {name=p6 lab=vref_dec}
C {iopin.sym} 0 340 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 380 0 0 {name=p8 lab=vss}
