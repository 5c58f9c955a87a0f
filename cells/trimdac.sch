v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=TRIM0}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=TRIM3}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=TRIM4}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=CAL}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=IB}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=TRIMP}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=TRIMN}
T {REFERENCE} -100 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MD0 L=8 W=1 nf=1 mult=22 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 160 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 190 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l4 lab=VSS}
T {22 units of 45 nA from 1 uA, one code step near 1 mV} 60 150 0 0 0.15 0.15 {}
T {BINARY SINKS} -100 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MS0 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l5 lab=S0}
C {lab_pin.sym} -20 480 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 20 510 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l8 lab=VSS}
T {one unit, half an LSB of differential current} 60 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MS1 L=8 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l9 lab=S1}
C {lab_pin.sym} 380 480 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 420 510 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 480 0 1 {name=l12 lab=VSS}
T {2 units} 460 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MS2 L=8 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l13 lab=S2}
C {lab_pin.sym} 780 480 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 820 510 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 820 480 0 1 {name=l16 lab=VSS}
T {4 units} 860 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MS3 L=8 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l17 lab=S3}
C {lab_pin.sym} 1180 480 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 1220 510 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 480 0 1 {name=l20 lab=VSS}
T {8 units} 1260 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MS4 L=8 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l21 lab=S4}
C {lab_pin.sym} -20 640 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 20 670 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l24 lab=VSS}
T {16 units} 60 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=MSC L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l25 lab=SC}
C {lab_pin.sym} 380 640 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 420 670 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 640 0 1 {name=l28 lab=VSS}
T {one unit, -0.5 LSB while CAL is high} 460 630 0 0 0.15 0.15 {}
T {STEERING} -100 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MT0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l29 lab=TRIMN}
C {lab_pin.sym} -20 960 0 0 {name=l30 lab=TRIM0}
C {lab_pin.sym} 20 990 0 1 {name=l31 lab=S0}
C {lab_pin.sym} 20 960 0 1 {name=l32 lab=VSS}
T {bit high pulls TRIMN, so VOUTP - VOUTN rises} 60 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MT0P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l33 lab=TRIMP}
C {lab_pin.sym} 380 960 0 0 {name=l34 lab=TRIMB0}
C {lab_pin.sym} 420 990 0 1 {name=l35 lab=S0}
C {lab_pin.sym} 420 960 0 1 {name=l36 lab=VSS}
T {minimum switches} 460 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MT1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l37 lab=TRIMN}
C {lab_pin.sym} 780 960 0 0 {name=l38 lab=TRIM1}
C {lab_pin.sym} 820 990 0 1 {name=l39 lab=S1}
C {lab_pin.sym} 820 960 0 1 {name=l40 lab=VSS}
T {as MT0P} 860 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MT1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l41 lab=TRIMP}
C {lab_pin.sym} 1180 960 0 0 {name=l42 lab=TRIMB1}
C {lab_pin.sym} 1220 990 0 1 {name=l43 lab=S1}
C {lab_pin.sym} 1220 960 0 1 {name=l44 lab=VSS}
T {as MT0P} 1260 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MT2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l45 lab=TRIMN}
C {lab_pin.sym} -20 1120 0 0 {name=l46 lab=TRIM2}
C {lab_pin.sym} 20 1150 0 1 {name=l47 lab=S2}
C {lab_pin.sym} 20 1120 0 1 {name=l48 lab=VSS}
T {as MT0P} 60 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1120 0 0 {name=MT2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=l49 lab=TRIMP}
C {lab_pin.sym} 380 1120 0 0 {name=l50 lab=TRIMB2}
C {lab_pin.sym} 420 1150 0 1 {name=l51 lab=S2}
C {lab_pin.sym} 420 1120 0 1 {name=l52 lab=VSS}
T {as MT0P} 460 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1120 0 0 {name=MT3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1090 0 1 {name=l53 lab=TRIMN}
C {lab_pin.sym} 780 1120 0 0 {name=l54 lab=TRIM3}
C {lab_pin.sym} 820 1150 0 1 {name=l55 lab=S3}
C {lab_pin.sym} 820 1120 0 1 {name=l56 lab=VSS}
T {as MT0P} 860 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=MT3P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 1 {name=l57 lab=TRIMP}
C {lab_pin.sym} 1180 1120 0 0 {name=l58 lab=TRIMB3}
C {lab_pin.sym} 1220 1150 0 1 {name=l59 lab=S3}
C {lab_pin.sym} 1220 1120 0 1 {name=l60 lab=VSS}
T {as MT0P} 1260 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MT4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l61 lab=TRIMN}
C {lab_pin.sym} -20 1280 0 0 {name=l62 lab=TRIM4}
C {lab_pin.sym} 20 1310 0 1 {name=l63 lab=S4}
C {lab_pin.sym} 20 1280 0 1 {name=l64 lab=VSS}
T {as MT0P} 60 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1280 0 0 {name=MT4P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1250 0 1 {name=l65 lab=TRIMP}
C {lab_pin.sym} 380 1280 0 0 {name=l66 lab=TRIMB4}
C {lab_pin.sym} 420 1310 0 1 {name=l67 lab=S4}
C {lab_pin.sym} 420 1280 0 1 {name=l68 lab=VSS}
T {as MT0P} 460 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1280 0 0 {name=MTC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1250 0 1 {name=l69 lab=TRIMP}
C {lab_pin.sym} 780 1280 0 0 {name=l70 lab=CAL}
C {lab_pin.sym} 820 1310 0 1 {name=l71 lab=SC}
C {lab_pin.sym} 820 1280 0 1 {name=l72 lab=VSS}
T {CAL sink pulls TRIMP only} 860 1270 0 0 0.15 0.15 {}
T {BIT INVERTERS} -100 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MI0P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l74 lab=TRIM0}
C {lab_pin.sym} 20 1630 0 1 {name=l75 lab=TRIMB0}
C {lab_pin.sym} 20 1600 0 1 {name=l76 lab=VDD}
T {minimum inverters for the complements} 60 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MI0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l77 lab=TRIMB0}
C {lab_pin.sym} 380 1600 0 0 {name=l78 lab=TRIM0}
C {lab_pin.sym} 420 1630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 1600 0 1 {name=l80 lab=VSS}
T {NMOS half} 460 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MI1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=l82 lab=TRIM1}
C {lab_pin.sym} 820 1630 0 1 {name=l83 lab=TRIMB1}
C {lab_pin.sym} 820 1600 0 1 {name=l84 lab=VDD}
T {as MI0P} 860 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l85 lab=TRIMB1}
C {lab_pin.sym} 1180 1600 0 0 {name=l86 lab=TRIM1}
C {lab_pin.sym} 1220 1630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l88 lab=VSS}
T {NMOS half} 1260 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MI2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} -20 1760 0 0 {name=l90 lab=TRIM2}
C {lab_pin.sym} 20 1790 0 1 {name=l91 lab=TRIMB2}
C {lab_pin.sym} 20 1760 0 1 {name=l92 lab=VDD}
T {as MI0P} 60 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1760 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1730 0 1 {name=l93 lab=TRIMB2}
C {lab_pin.sym} 380 1760 0 0 {name=l94 lab=TRIM2}
C {lab_pin.sym} 420 1790 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 420 1760 0 1 {name=l96 lab=VSS}
T {NMOS half} 460 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1760 0 0 {name=MI3P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1730 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 780 1760 0 0 {name=l98 lab=TRIM3}
C {lab_pin.sym} 820 1790 0 1 {name=l99 lab=TRIMB3}
C {lab_pin.sym} 820 1760 0 1 {name=l100 lab=VDD}
T {as MI0P} 860 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1760 0 0 {name=MI3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1730 0 1 {name=l101 lab=TRIMB3}
C {lab_pin.sym} 1180 1760 0 0 {name=l102 lab=TRIM3}
C {lab_pin.sym} 1220 1790 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1220 1760 0 1 {name=l104 lab=VSS}
T {NMOS half} 1260 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MI4P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} -20 1920 0 0 {name=l106 lab=TRIM4}
C {lab_pin.sym} 20 1950 0 1 {name=l107 lab=TRIMB4}
C {lab_pin.sym} 20 1920 0 1 {name=l108 lab=VDD}
T {as MI0P} 60 1910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=MI4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1890 0 1 {name=l109 lab=TRIMB4}
C {lab_pin.sym} 380 1920 0 0 {name=l110 lab=TRIM4}
C {lab_pin.sym} 420 1950 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 420 1920 0 1 {name=l112 lab=VSS}
T {NMOS half} 460 1910 0 0 0.15 0.15 {}
