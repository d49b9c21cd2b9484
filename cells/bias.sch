v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier reference} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=bias_en}
C {opin.sym} -400 -270 0 0 {name=p2 lab=ib_csa}
C {opin.sym} -400 -240 0 0 {name=p3 lab=ib_fb}
C {opin.sym} -400 -210 0 0 {name=p4 lab=ib_pz}
C {opin.sym} -400 -180 0 0 {name=p5 lab=ib_dec}
C {opin.sym} -400 -150 0 0 {name=p6 lab=ib_sh}
C {opin.sym} -400 -120 0 0 {name=p7 lab=ib_th}
C {opin.sym} -400 -90 0 0 {name=p8 lab=vref_dec}
C {opin.sym} -400 -60 0 0 {name=p9 lab=vref_sh}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vss}
T {enable inverter} -200 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 120 0 0 {name=MINVP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 150 0 0 {name=l1 lab=enable_b}
C {lab_pin.sym} -220 120 0 0 {name=l2 lab=bias_en}
C {lab_pin.sym} -180 90 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -180 120 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 220 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 190 0 0 {name=l5 lab=enable_b}
C {lab_pin.sym} -220 220 0 0 {name=l6 lab=bias_en}
C {lab_pin.sym} -180 250 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 220 0 0 {name=l8 lab=vss}
T {core: K = 4, 5 uA a branch, L = 2 for matching} 0 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MCORE1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 250 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 220 0 0 {name=MCORE2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 times MCORE1} 190 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 190 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 130 220 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 170 250 0 0 {name=l15 lab=degen}
C {lab_pin.sym} 170 220 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 340 0 0 {name=RCORE L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
T {sets 5 uA at tt; the current moves as 1/R} 190 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 310 0 0 {name=l17 lab=degen}
C {lab_pin.sym} 150 370 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 130 340 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MCORE3 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} -20 100 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 20 70 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 100 0 0 {name=MCORE4 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 130 0 0 {name=l24 lab=pbias}
C {lab_pin.sym} 130 100 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 170 70 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 170 100 0 0 {name=l27 lab=vdd}
T {power-down: both mirrors off} 400 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MOFFP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 380 100 0 0 {name=l29 lab=bias_en}
C {lab_pin.sym} 420 70 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MOFFN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 380 220 0 0 {name=l33 lab=enable_b}
C {lab_pin.sym} 420 250 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 420 220 0 0 {name=l35 lab=vss}
T {start-up: kick pbias low until nbias rises} 600 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MKICK L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 580 220 0 0 {name=l37 lab=kick}
C {lab_pin.sym} 620 250 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 620 220 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 100 0 0 {name=MSENSEP L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L = 20 holds the running draw to tens of nA} 790 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 130 0 0 {name=l40 lab=kick}
C {lab_pin.sym} 730 100 0 0 {name=l41 lab=enable_b}
C {lab_pin.sym} 770 70 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 770 100 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 220 0 0 {name=MSENSEN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 190 0 0 {name=l44 lab=kick}
C {lab_pin.sym} 730 220 0 0 {name=l45 lab=nbias}
C {lab_pin.sym} 770 250 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 770 220 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MKICKOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 190 0 0 {name=l48 lab=kick}
C {lab_pin.sym} 880 220 0 0 {name=l49 lab=enable_b}
C {lab_pin.sym} 920 250 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l51 lab=vss}
T {bias sinks, W scaled from MCORE1 (2 um a 5 uA)} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MCSA L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l52 lab=ib_csa}
C {lab_pin.sym} -20 520 0 0 {name=l53 lab=nbias}
C {lab_pin.sym} 20 550 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 520 0 0 {name=MFB L=2 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MFB and MPZ drawn alike so Rf and Rpz track} 150 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 490 0 0 {name=l56 lab=ib_fb}
C {lab_pin.sym} 130 520 0 0 {name=l57 lab=nbias}
C {lab_pin.sym} 170 550 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 170 520 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MPZ L=2 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l60 lab=ib_pz}
C {lab_pin.sym} 280 520 0 0 {name=l61 lab=nbias}
C {lab_pin.sym} 320 550 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 320 520 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 520 0 0 {name=MDEC L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 490 0 0 {name=l64 lab=ib_dec}
C {lab_pin.sym} 430 520 0 0 {name=l65 lab=nbias}
C {lab_pin.sym} 470 550 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 470 520 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MSH L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l68 lab=ib_sh}
C {lab_pin.sym} 580 520 0 0 {name=l69 lab=nbias}
C {lab_pin.sym} 620 550 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 620 520 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 520 0 0 {name=MTH L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 490 0 0 {name=l72 lab=ib_th}
C {lab_pin.sym} 730 520 0 0 {name=l73 lab=nbias}
C {lab_pin.sym} 770 550 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 770 520 0 0 {name=l75 lab=vss}
T {reference strings from vdd, 3 uA each, off in power-down} 0 660 0 0 0.3 0.3 {}
T {two strings, so no resistor sits between the references and carries its noise into both; vref_sh 0.80 V keeps the follower sink out of triode at ss_cold, vref_dec 0.70 V} 0 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MREFON L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l76 lab=string_top}
C {lab_pin.sym} -20 720 0 0 {name=l77 lab=enable_b}
C {lab_pin.sym} 20 690 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l79 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 720 0 0 {name=RTOPSH L=333 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 150 690 0 0 {name=l80 lab=string_top}
C {lab_pin.sym} 150 750 0 0 {name=l81 lab=vref_sh}
C {lab_pin.sym} 130 720 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 720 0 0 {name=RBOTSH L=267 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 690 0 0 {name=l83 lab=vref_sh}
C {lab_pin.sym} 300 750 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 280 720 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 720 0 0 {name=RBOTDEC L=234 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 690 0 0 {name=l86 lab=vref_dec}
C {lab_pin.sym} 450 750 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 430 720 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 720 0 0 {name=CDEC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {5 pF with about 150 kOhm keeps the string noise below the shaping band and settles in 0.75 us} 640 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 690 0 0 {name=l89 lab=vref_dec}
C {lab_pin.sym} 600 750 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 720 0 0 {name=CSH model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 690 0 0 {name=l91 lab=vref_sh}
C {lab_pin.sym} 750 750 0 0 {name=l92 lab=vss}
T {power-down: every output to vdd, so no mirror gate in a block floats} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MUPCSA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l300 lab=ib_csa}
C {lab_pin.sym} -20 1000 0 0 {name=l301 lab=bias_en}
C {lab_pin.sym} 20 970 0 0 {name=l302 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l303 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MUPFB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l304 lab=ib_fb}
C {lab_pin.sym} 180 1000 0 0 {name=l305 lab=bias_en}
C {lab_pin.sym} 220 970 0 0 {name=l306 lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l307 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MUPPZ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l308 lab=ib_pz}
C {lab_pin.sym} 380 1000 0 0 {name=l309 lab=bias_en}
C {lab_pin.sym} 420 970 0 0 {name=l310 lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=l311 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MUPDEC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l312 lab=ib_dec}
C {lab_pin.sym} 580 1000 0 0 {name=l313 lab=bias_en}
C {lab_pin.sym} 620 970 0 0 {name=l314 lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l315 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MUPSH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l316 lab=ib_sh}
C {lab_pin.sym} 780 1000 0 0 {name=l317 lab=bias_en}
C {lab_pin.sym} 820 970 0 0 {name=l318 lab=vdd}
C {lab_pin.sym} 820 1000 0 0 {name=l319 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MUPTH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=l320 lab=ib_th}
C {lab_pin.sym} 980 1000 0 0 {name=l321 lab=bias_en}
C {lab_pin.sym} 1020 970 0 0 {name=l322 lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=l323 lab=vdd}
T {minimum switches, off while active} 0 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 720 0 0 {name=RTOPDEC L=366 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 690 0 0 {name=l500 lab=string_top}
C {lab_pin.sym} 900 750 0 0 {name=l501 lab=vref_dec}
C {lab_pin.sym} 880 720 0 0 {name=l502 lab=vss}
