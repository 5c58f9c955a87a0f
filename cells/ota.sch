v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -320 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -300 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=VCMO}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=IB}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=TRIMP}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=TRIMN}
T {BIAS} -100 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MB1 L=2 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 160 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 190 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l4 lab=VSS}
T {2 uA diode, two 1/2 units of 1 uA each} 60 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MB2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l5 lab=VBP1}
C {lab_pin.sym} 380 160 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 190 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 160 0 1 {name=l8 lab=VSS}
T {1 uA into the tail reference} 460 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=MB3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 160 0 0 {name=l10 lab=VBP1}
C {lab_pin.sym} 820 190 0 1 {name=l11 lab=VBP1}
C {lab_pin.sym} 820 160 0 1 {name=l12 lab=VDD}
T {tail reference diode, PMOS unit 2/2} 860 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=MB4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 160 0 0 {name=l14 lab=VBP1}
C {lab_pin.sym} 1220 190 0 1 {name=l15 lab=VBN2}
C {lab_pin.sym} 1220 160 0 1 {name=l16 lab=VDD}
T {1 uA into the cascode bias} 1260 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MB5 L=14 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=VBN2}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=VBN2}
C {lab_pin.sym} 20 350 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=VSS}
T {weak diode sets the folding nodes near 0.3 V} 60 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MB6 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l21 lab=VBP2}
C {lab_pin.sym} 380 320 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 420 350 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 320 0 1 {name=l24 lab=VSS}
T {1 uA from the PMOS cascode bias} 460 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 320 0 0 {name=MB7 L=2.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 320 0 0 {name=l26 lab=VBP2}
C {lab_pin.sym} 820 350 0 1 {name=l27 lab=VBP2}
C {lab_pin.sym} 820 320 0 1 {name=l28 lab=VDD}
T {weak diode leaves 0.25 V on the top sources} 860 310 0 0 0.15 0.15 {}
T {INPUT PAIR} -100 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MP1 L=1 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} -20 640 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 20 670 0 1 {name=l31 lab=TRIMN}
C {lab_pin.sym} 20 640 0 1 {name=l32 lab=TAIL}
T {body on source for headroom at 0.55 V} 60 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 640 0 0 {name=MP2 L=1 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 380 640 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 420 670 0 1 {name=l35 lab=TRIMP}
C {lab_pin.sym} 420 640 0 1 {name=l36 lab=TAIL}
T {6 uA each, near weak inversion for gm} 460 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 640 0 0 {name=MP0 L=2 W=2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 780 640 0 0 {name=l38 lab=VBP1}
C {lab_pin.sym} 820 670 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 820 640 0 1 {name=l40 lab=VDD}
T {12 uA tail, 12 reference units} 860 630 0 0 0.15 0.15 {}
T {FOLDED CASCODE} -100 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MN1 L=2 W=1 nf=1 mult=13 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l41 lab=TRIMP}
C {lab_pin.sym} -20 960 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 20 990 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l44 lab=VSS}
T {13 uA sink, above the tail} 60 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MN2 L=2 W=1 nf=1 mult=13 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l45 lab=TRIMN}
C {lab_pin.sym} 380 960 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 420 990 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 420 960 0 1 {name=l48 lab=VSS}
T {13 uA sink} 460 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MN3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l49 lab=OUTP}
C {lab_pin.sym} 780 960 0 0 {name=l50 lab=VBN2}
C {lab_pin.sym} 820 990 0 1 {name=l51 lab=TRIMP}
C {lab_pin.sym} 820 960 0 1 {name=l52 lab=VSS}
T {NMOS cascode} 860 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MN4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l53 lab=OUTN}
C {lab_pin.sym} 1180 960 0 0 {name=l54 lab=VBN2}
C {lab_pin.sym} 1220 990 0 1 {name=l55 lab=TRIMN}
C {lab_pin.sym} 1220 960 0 1 {name=l56 lab=VSS}
T {NMOS cascode} 1260 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MP3 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l57 lab=CASP}
C {lab_pin.sym} -20 1120 0 0 {name=l58 lab=VBP2}
C {lab_pin.sym} 20 1150 0 1 {name=l59 lab=OUTP}
C {lab_pin.sym} 20 1120 0 1 {name=l60 lab=VDD}
T {low Vt keeps 1.15 V swing at 1.62 V} 60 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1120 0 0 {name=MP4 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=l61 lab=CASN}
C {lab_pin.sym} 380 1120 0 0 {name=l62 lab=VBP2}
C {lab_pin.sym} 420 1150 0 1 {name=l63 lab=OUTN}
C {lab_pin.sym} 420 1120 0 1 {name=l64 lab=VDD}
T {PMOS cascode} 460 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1120 0 0 {name=MP5 L=1 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1090 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 780 1120 0 0 {name=l66 lab=VTOP}
C {lab_pin.sym} 820 1150 0 1 {name=l67 lab=CASP}
C {lab_pin.sym} 820 1120 0 1 {name=l68 lab=VDD}
T {8 uA top source, short for a fast CMFB diode node} 860 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1120 0 0 {name=MP6 L=1 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1180 1120 0 0 {name=l70 lab=VTOP}
C {lab_pin.sym} 1220 1150 0 1 {name=l71 lab=CASN}
C {lab_pin.sym} 1220 1120 0 1 {name=l72 lab=VDD}
T {8 uA top source} 1260 1110 0 0 0.15 0.15 {}
T {COMMON-MODE FEEDBACK} -100 1260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MC1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l73 lab=CTP}
C {lab_pin.sym} -20 1440 0 0 {name=l74 lab=IB}
C {lab_pin.sym} 20 1470 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l76 lab=VSS}
T {1 uA tail} 60 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=MC2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1410 0 1 {name=l77 lab=CTN}
C {lab_pin.sym} 380 1440 0 0 {name=l78 lab=IB}
C {lab_pin.sym} 420 1470 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 1440 0 1 {name=l80 lab=VSS}
T {1 uA tail} 460 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1440 0 0 {name=MC3 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1410 0 1 {name=l81 lab=CMX}
C {lab_pin.sym} 780 1440 0 0 {name=l82 lab=OUTP}
C {lab_pin.sym} 820 1470 0 1 {name=l83 lab=CTP}
C {lab_pin.sym} 820 1440 0 1 {name=l84 lab=VSS}
T {long narrow pair stays linear over 0.25 V} 860 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1440 0 0 {name=MC4 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l85 lab=CMY}
C {lab_pin.sym} 1180 1440 0 0 {name=l86 lab=VCMO}
C {lab_pin.sym} 1220 1470 0 1 {name=l87 lab=CTP}
C {lab_pin.sym} 1220 1440 0 1 {name=l88 lab=VSS}
T {reference side} 1260 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MC5 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l89 lab=CMX}
C {lab_pin.sym} -20 1600 0 0 {name=l90 lab=OUTN}
C {lab_pin.sym} 20 1630 0 1 {name=l91 lab=CTN}
C {lab_pin.sym} 20 1600 0 1 {name=l92 lab=VSS}
T {second sensing pair} 60 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=MC6 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l93 lab=CMY}
C {lab_pin.sym} 380 1600 0 0 {name=l94 lab=VCMO}
C {lab_pin.sym} 420 1630 0 1 {name=l95 lab=CTN}
C {lab_pin.sym} 420 1600 0 1 {name=l96 lab=VSS}
T {reference side} 460 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MC7 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=l98 lab=CMX}
C {lab_pin.sym} 820 1630 0 1 {name=l99 lab=CMX}
C {lab_pin.sym} 820 1600 0 1 {name=l100 lab=VDD}
T {balancing diode} 860 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MC8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1180 1600 0 0 {name=l102 lab=CMY}
C {lab_pin.sym} 1220 1630 0 1 {name=l103 lab=CMD}
C {lab_pin.sym} 1220 1600 0 1 {name=l104 lab=VDD}
T {CMFB diode, 1/1 unit of the top sources} 1260 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=MC9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l105 lab=CMD}
C {lab_pin.sym} -20 1760 0 0 {name=l106 lab=VBP2}
C {lab_pin.sym} 20 1790 0 1 {name=l107 lab=CMY}
C {lab_pin.sym} 20 1760 0 1 {name=l108 lab=VDD}
T {cascode gives the diode the drain voltage of the top sources} 60 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_m1.sym} 400 1760 0 0 {name=RCM W=0.5 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 400 1730 0 1 {name=l109 lab=CMY}
C {lab_pin.sym} 400 1790 0 1 {name=l110 lab=VTOP}
T {metal link, break point of the CMFB loop in ota_loop} 460 1750 0 0 0.15 0.15 {}
