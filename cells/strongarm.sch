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
C {ipin.sym} -400 -320 0 0 {name=p5 lab=STROBE}
C {opin.sym} -400 -300 0 0 {name=p6 lab=CMP}
T {LATCH} -100 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 160 0 0 {name=l2 lab=STROBE}
C {lab_pin.sym} 20 190 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l4 lab=VSS}
T {clocked tail, long to cut its leakage while STROBE is low} 60 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l5 lab=DP}
C {lab_pin.sym} 380 160 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 420 190 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 160 0 1 {name=l8 lab=VSS}
T {input pair, narrow so its drains kick little charge back onto the OTA outputs} 460 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l9 lab=DN}
C {lab_pin.sym} 780 160 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 820 190 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 820 160 0 1 {name=l12 lab=VSS}
T {as M2} 860 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l13 lab=OUTA}
C {lab_pin.sym} 1180 160 0 0 {name=l14 lab=OUTB}
C {lab_pin.sym} 1220 190 0 1 {name=l15 lab=DP}
C {lab_pin.sym} 1220 160 0 1 {name=l16 lab=VSS}
T {OUTA falls when INP is higher} 1260 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=OUTB}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=OUTA}
C {lab_pin.sym} 20 350 0 1 {name=l19 lab=DN}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=VSS}
T {as M4} 60 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 380 320 0 0 {name=l22 lab=OUTB}
C {lab_pin.sym} 420 350 0 1 {name=l23 lab=OUTA}
C {lab_pin.sym} 420 320 0 1 {name=l24 lab=VDD}
T {minimum PMOS latch} 460 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 320 0 0 {name=l26 lab=OUTA}
C {lab_pin.sym} 820 350 0 1 {name=l27 lab=OUTB}
C {lab_pin.sym} 820 320 0 1 {name=l28 lab=VDD}
T {as M6} 860 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1180 320 0 0 {name=l30 lab=STROBE}
C {lab_pin.sym} 1220 350 0 1 {name=l31 lab=OUTA}
C {lab_pin.sym} 1220 320 0 1 {name=l32 lab=VDD}
T {reset to VDD, no static path} 1260 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l34 lab=STROBE}
C {lab_pin.sym} 20 510 0 1 {name=l35 lab=OUTB}
C {lab_pin.sym} 20 480 0 1 {name=l36 lab=VDD}
T {as M8} 60 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 380 480 0 0 {name=l38 lab=STROBE}
C {lab_pin.sym} 420 510 0 1 {name=l39 lab=DP}
C {lab_pin.sym} 420 480 0 1 {name=l40 lab=VDD}
T {as M8} 460 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 780 480 0 0 {name=l42 lab=STROBE}
C {lab_pin.sym} 820 510 0 1 {name=l43 lab=DN}
C {lab_pin.sym} 820 480 0 1 {name=l44 lab=VDD}
T {as M8} 860 470 0 0 0.15 0.15 {}
T {BUFFERS} -100 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=OUTA}
C {lab_pin.sym} 20 830 0 1 {name=l47 lab=SETA}
C {lab_pin.sym} 20 800 0 1 {name=l48 lab=VDD}
T {equal inverters, so both latch nodes see a load that does not depend on CMP. High-Vt PMOS: an off pfet_01v8 of this size leaks 21 nA at ff_hot} 60 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l49 lab=SETA}
C {lab_pin.sym} 380 800 0 0 {name=l50 lab=OUTA}
C {lab_pin.sym} 420 830 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l52 lab=VSS}
T {as M12} 460 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 800 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l54 lab=OUTB}
C {lab_pin.sym} 820 830 0 1 {name=l55 lab=SETB}
C {lab_pin.sym} 820 800 0 1 {name=l56 lab=VDD}
T {as M12} 860 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l57 lab=SETB}
C {lab_pin.sym} 1180 800 0 0 {name=l58 lab=OUTB}
C {lab_pin.sym} 1220 830 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l60 lab=VSS}
T {as M13} 1260 790 0 0 0.15 0.15 {}
T {SR LATCH} -100 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1120 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 1120 0 0 {name=l62 lab=SETB}
C {lab_pin.sym} 20 1150 0 1 {name=l63 lab=Y1}
C {lab_pin.sym} 20 1120 0 1 {name=l64 lab=VDD}
T {NOR pair holds while both buffers are low, high Vt as M12} 60 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1120 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=l65 lab=Y1}
C {lab_pin.sym} 380 1120 0 0 {name=l66 lab=CMPB}
C {lab_pin.sym} 420 1150 0 1 {name=l67 lab=CMP}
C {lab_pin.sym} 420 1120 0 1 {name=l68 lab=VDD}
T {as M16} 460 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1120 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1090 0 1 {name=l69 lab=CMP}
C {lab_pin.sym} 780 1120 0 0 {name=l70 lab=SETB}
C {lab_pin.sym} 820 1150 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 820 1120 0 1 {name=l72 lab=VSS}
T {minimum logic} 860 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 1 {name=l73 lab=CMP}
C {lab_pin.sym} 1180 1120 0 0 {name=l74 lab=CMPB}
C {lab_pin.sym} 1220 1150 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 1120 0 1 {name=l76 lab=VSS}
T {as M18} 1260 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1280 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l78 lab=SETA}
C {lab_pin.sym} 20 1310 0 1 {name=l79 lab=Y2}
C {lab_pin.sym} 20 1280 0 1 {name=l80 lab=VDD}
T {as M16} 60 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1280 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 1250 0 1 {name=l81 lab=Y2}
C {lab_pin.sym} 380 1280 0 0 {name=l82 lab=CMP}
C {lab_pin.sym} 420 1310 0 1 {name=l83 lab=CMPB}
C {lab_pin.sym} 420 1280 0 1 {name=l84 lab=VDD}
T {as M16} 460 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1280 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1250 0 1 {name=l85 lab=CMPB}
C {lab_pin.sym} 780 1280 0 0 {name=l86 lab=SETA}
C {lab_pin.sym} 820 1310 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 820 1280 0 1 {name=l88 lab=VSS}
T {as M18} 860 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1280 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 1 {name=l89 lab=CMPB}
C {lab_pin.sym} 1180 1280 0 0 {name=l90 lab=CMP}
C {lab_pin.sym} 1220 1310 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 1280 0 1 {name=l92 lab=VSS}
T {as M18} 1260 1270 0 0 0.15 0.15 {}
