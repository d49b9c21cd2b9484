v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Track-and-hold with source-follower buffer} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=in}
C {opin.sym} 0 -60 0 0 {name=p2 lab=out}
C {ipin.sym} 0 -20 0 0 {name=p3 lab=hold}
C {ipin.sym} 0 0 0 0 {name=p7 lab=bias_en}
C {ipin.sym} 0 20 0 0 {name=p4 lab=ib_th}
C {iopin.sym} 0 60 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 100 0 0 {name=p6 lab=vss}
T {The sink gate is filtered by RFT and CFT, because the 1:4 mirror would put the noise of its reference and of ib_th straight onto out.} 0 -320 0 0 0.3 0.3 {}
T {MF1 sits in its own p-well over deep n-well with its body tied to out, because body effect would bend the transfer.} 0 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MI1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l1 lab=holdb}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l4 lab=vdd}
T {hold inverter} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l5 lab=holdb}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 740 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l8 lab=vss}
T {hold inverter} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MSN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=in}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=holdb}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=ch}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {lvt switch, W 4 carries in up to about 0.9 V at ss 1.7 V -20 C} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=MSP L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l13 lab=ch}
C {lab_pin.sym} 1340 0 0 0 {name=l14 lab=holdi}
C {lab_pin.sym} 1380 -30 0 0 {name=l15 lab=in}
C {lab_pin.sym} 1380 0 0 0 {name=l16 lab=vdd}
T {W 8 conducts where MSN fades, near 1 V at ss 1.7 V -20 C} 1400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=CH model=cap_mim_m3_1 W=10 L=10 MF=6 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 lab=ch}
C {lab_pin.sym} 1680 30 0 0 {name=l18 lab=vss}
T {hold capacitor, 6 units, kT/C about 60 uV} 1700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MQ0 L=1 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=ib_th}
C {lab_pin.sym} 380 200 0 0 {name=l20 lab=ib_th}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l22 lab=vdd}
T {ib_th termination, 5 uA} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MQ1 L=1 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 700 200 0 0 {name=l24 lab=ib_th}
C {lab_pin.sym} 740 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 740 200 0 0 {name=l26 lab=vdd}
T {copy into the NMOS diode} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MQ2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 1020 200 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 1060 230 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l30 lab=vss}
T {sink reference, 5 uA} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 200 0 0 {name=MQ3 L=1 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 170 0 0 {name=l31 lab=out}
C {lab_pin.sym} 1340 200 0 0 {name=l32 lab=nbf}
C {lab_pin.sym} 1380 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l34 lab=vss}
T {follower sink, 4 x 5 uA} 1400 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 200 0 0 {name=MF1 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1660 200 0 0 {name=l36 lab=ch}
C {lab_pin.sym} 1700 230 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1700 200 0 0 {name=l38 lab=out}
T {follower, weak inversion for the lowest Vgs} 1720 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 200 0 0 {name=RFT L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 2000 230 0 0 {name=l46 lab=nbf}
C {lab_pin.sym} 1980 200 0 0 {name=l47 lab=vss}
T {sink gate filter, 100 kOhm} 2020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 200 0 0 {name=CFT model=cap_mim_m3_1 W=10 L=10 MF=10 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l48 lab=nbf}
C {lab_pin.sym} 2320 230 0 0 {name=l49 lab=vss}
T {10 units, corner near 0.8 MHz} 2340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MEN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l201 lab=bias_en}
C {lab_pin.sym} 420 430 0 0 {name=l202 lab=bias_en_b}
C {lab_pin.sym} 420 400 0 0 {name=l203 lab=vdd}
T {bias_en inverter, minimum} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MEN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l204 lab=bias_en_b}
C {lab_pin.sym} 700 400 0 0 {name=l205 lab=bias_en}
C {lab_pin.sym} 740 430 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=l207 lab=vss}
T {bias_en inverter, minimum} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l208 lab=nbf}
C {lab_pin.sym} 1020 400 0 0 {name=l209 lab=bias_en_b}
C {lab_pin.sym} 1060 430 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l211 lab=vss}
T {sink gate to vss in power-down} 1080 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MI3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l300 lab=holdi}
C {lab_pin.sym} 380 600 0 0 {name=l301 lab=holdb}
C {lab_pin.sym} 420 570 0 0 {name=l302 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l303 lab=vdd}
T {holdi inverter, W 4 for the MSP gate} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MI4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l304 lab=holdi}
C {lab_pin.sym} 700 600 0 0 {name=l305 lab=holdb}
C {lab_pin.sym} 740 630 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 740 600 0 0 {name=l307 lab=vss}
T {holdi inverter, W 2 for the MSP gate} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MI5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l308 lab=holdd}
C {lab_pin.sym} 1020 600 0 0 {name=l309 lab=holdi}
C {lab_pin.sym} 1060 570 0 0 {name=l310 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l311 lab=vdd}
T {holdd inverter, drives MDP only} 1080 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 600 0 0 {name=MI6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 570 0 0 {name=l312 lab=holdd}
C {lab_pin.sym} 1340 600 0 0 {name=l313 lab=holdi}
C {lab_pin.sym} 1380 630 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 1380 600 0 0 {name=l315 lab=vss}
T {holdd inverter, drives MDP only} 1400 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 600 0 0 {name=MDN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l316 lab=ch}
C {lab_pin.sym} 1660 600 0 0 {name=l317 lab=holdi}
C {lab_pin.sym} 1700 630 0 0 {name=l318 lab=ch}
C {lab_pin.sym} 1700 600 0 0 {name=l319 lab=vss}
T {half of MSN, takes back its charge on ch} 1720 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MDP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l320 lab=ch}
C {lab_pin.sym} 1980 600 0 0 {name=l321 lab=holdd}
C {lab_pin.sym} 2020 570 0 0 {name=l322 lab=ch}
C {lab_pin.sym} 2020 600 0 0 {name=l323 lab=vdd}
T {half of MSP, takes back its charge on ch} 2040 540 0 0 0.2 0.2 {}
T {The switches open before either dummy closes: holdb opens MSN, holdi opens MSP and then closes MDN, and holdd closes MDP last. A dummy that closed while a switch was still on would draw its charge from in and cancel nothing.} 0 -360 0 0 0.3 0.3 {}
