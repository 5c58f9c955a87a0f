v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column sinks: L = 2 um for output resistance and to match the 1 uA diode in bias, W = 4 um gives 2 uA} 0 -260 0 0 0.2 0.2 {}
T {transmission gates: low-Vt devices, because the bus sits at 0.8 to 1.1 V where a plain PMOS is off at ss_cold} 0 -230 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=COLP}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=COLN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=COLSEL}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=VBNCOL}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=BUSP}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=BUSN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=COLP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=COLSEL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SINKP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {select, 1/0.5 keeps the sink's headroom drop under 20 mV} 60 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=SINKP}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=VBNCOL}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {2 uA sink, twice the 2/2 diode in bias} 60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=COLN}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=COLSEL}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=SINKN}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=SINKN}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=VBNCOL}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=COLP}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=COLSEL}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=BUSP}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 420 0 0 {name=M6 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l21 lab=COLP}
C {lab_pin.sym} -20 420 0 0 {name=l22 lab=COLSELB}
C {lab_pin.sym} 20 450 0 1 {name=l23 lab=BUSP}
C {lab_pin.sym} 20 420 0 1 {name=l24 lab=VDD}
T {minimum lengths, the bus only charges Cs through these} 60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l25 lab=COLN}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=COLSEL}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=BUSN}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 420 0 0 {name=M8 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 390 0 1 {name=l29 lab=COLN}
C {lab_pin.sym} 280 420 0 0 {name=l30 lab=COLSELB}
C {lab_pin.sym} 320 450 0 1 {name=l31 lab=BUSN}
C {lab_pin.sym} 320 420 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=COLSEL}
C {lab_pin.sym} 620 330 0 1 {name=l35 lab=COLSELB}
C {lab_pin.sym} 620 300 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l37 lab=COLSELB}
C {lab_pin.sym} 580 400 0 0 {name=l38 lab=COLSEL}
C {lab_pin.sym} 620 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l40 lab=VSS}
T {local inverter for the PMOS gates} 660 290 0 0 0.15 0.15 {}
