v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=EN}
C {opin.sym} -600 -340 0 0 {name=p4 lab=BIAS_OK}
C {opin.sym} -600 -320 0 0 {name=p5 lab=IB_OTA}
C {opin.sym} -600 -300 0 0 {name=p6 lab=IB_DAC}
C {opin.sym} -600 -280 0 0 {name=p7 lab=IB_LEV}
C {opin.sym} -600 -260 0 0 {name=p8 lab=VBNCOL}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=P3A}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VN}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {mirror unit 1/4, long for output resistance. M3 and M4 are each two stacks of two units (M51 to M56) to halve the mismatch of the pair, which moves the core current and with it the supply trip} 60 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=P4A}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=VP}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=VP}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l9 lab=VN}
C {lab_pin.sym} 20 180 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l11 lab=VN}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=VSS}
T {4/4 and 4 x 4/4, long for low DIBL at low supply. M2 is four separate devices (M2, M32 to M34), each with its own mismatch} 60 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l13 lab=VP}
C {lab_pin.sym} 320 180 0 1 {name=l14 lab=RS}
C {lab_pin.sym} 280 150 0 0 {name=l15 lab=VN}
C {lab_pin.sym} 320 150 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 300 0 0 {name=R1 W=0.35 L=106.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 270 0 1 {name=l17 lab=RS}
C {lab_pin.sym} 320 330 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 300 300 0 0 {name=l19 lab=VSS}
T {sets 0.5 uA a branch at tt, trimmed for the stacked PMOS pair} 380 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=VP}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 620 0 0 1 {name=l23 lab=VDD}
T {power-down clamps} 660 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l24 lab=VN}
C {lab_pin.sym} 620 180 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 580 150 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 620 150 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M7 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l29 lab=ENB}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 920 0 0 1 {name=l31 lab=VDD}
T {L = 0.5 for low leakage at ff_hot} 960 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l32 lab=ENB}
C {lab_pin.sym} 920 180 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 880 150 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 920 150 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M9 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l37 lab=START}
C {lab_pin.sym} -20 500 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 20 500 0 1 {name=l39 lab=VDD}
T {weak pull-up, long so its current stays small} 60 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=M10 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l40 lab=START}
C {lab_pin.sym} 20 680 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} -20 650 0 0 {name=l42 lab=VN}
C {lab_pin.sym} 20 650 0 1 {name=l43 lab=VSS}
T {wide so it swallows the pull-up once VN is up} 60 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l44 lab=START}
C {lab_pin.sym} 320 530 0 1 {name=l45 lab=VN}
C {lab_pin.sym} 280 500 0 0 {name=l46 lab=START}
C {lab_pin.sym} 320 500 0 1 {name=l47 lab=VSS}
T {feeds the pull-up current into M1} 360 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=M12 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l48 lab=VP}
C {lab_pin.sym} 320 680 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 280 650 0 0 {name=l50 lab=START}
C {lab_pin.sym} 320 650 0 1 {name=l51 lab=VSS}
T {pulls VP down, long to limit the overshoot} 360 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 620 0 1 {name=l52 lab=START}
C {lab_pin.sym} 620 680 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 580 650 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 620 650 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M14 L=4 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 20 930 0 1 {name=l57 lab=IB_OTA}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=VP}
C {lab_pin.sym} 20 900 0 1 {name=l59 lab=VDD}
T {outputs, multiples of the core unit} 60 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=M15 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 320 930 0 1 {name=l61 lab=IB_DAC}
C {lab_pin.sym} 280 900 0 0 {name=l62 lab=VP}
C {lab_pin.sym} 320 900 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M16 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 620 930 0 1 {name=l65 lab=IB_LEV}
C {lab_pin.sym} 580 900 0 0 {name=l66 lab=VP}
C {lab_pin.sym} 620 900 0 1 {name=l67 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M17 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 920 930 0 1 {name=l69 lab=VBNCOL}
C {lab_pin.sym} 880 900 0 0 {name=l70 lab=VP}
C {lab_pin.sym} 920 900 0 1 {name=l71 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1050 0 0 {name=M18 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1020 0 1 {name=l72 lab=VBNCOL}
C {lab_pin.sym} 920 1080 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 880 1050 0 0 {name=l74 lab=VBNCOL}
C {lab_pin.sym} 920 1050 0 1 {name=l75 lab=VSS}
T {column reference, 2/2 at 1 uA} 960 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1050 0 0 {name=M19 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 1 {name=l76 lab=VBNCOL}
C {lab_pin.sym} 1220 1080 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1180 1050 0 0 {name=l78 lab=ENB}
C {lab_pin.sym} 1220 1050 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M20 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 20 1330 0 1 {name=l81 lab=SENSE}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=VP}
C {lab_pin.sym} 20 1300 0 1 {name=l83 lab=VDD}
T {copy of the branch current} 60 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1450 0 0 {name=M21 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l84 lab=SENSE}
C {lab_pin.sym} 20 1480 0 1 {name=l85 lab=RK}
C {lab_pin.sym} -20 1450 0 0 {name=l86 lab=VN}
C {lab_pin.sym} 20 1450 0 1 {name=l87 lab=VSS}
T {replica of M2, four devices (M21, M35 to M37)} 60 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 20 1600 0 0 {name=R2 W=0.35 L=138.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 1570 0 1 {name=l88 lab=RK}
C {lab_pin.sym} 20 1630 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 0 1600 0 0 {name=l90 lab=VSS}
T {1.3 x R1: the sense trips below 80% of the final current, clear of mismatch at ss_cold, and the timer then waits for the rest} 80 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1450 0 0 {name=M22 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1420 0 1 {name=l91 lab=SENSE}
C {lab_pin.sym} 320 1480 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 280 1450 0 0 {name=l93 lab=ENB}
C {lab_pin.sym} 320 1450 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=M23 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 620 1330 0 1 {name=l96 lab=SENSEB}
C {lab_pin.sym} 580 1300 0 0 {name=l97 lab=SENSE}
C {lab_pin.sym} 620 1300 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1450 0 0 {name=M24 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1420 0 1 {name=l99 lab=SENSEB}
C {lab_pin.sym} 620 1480 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 580 1450 0 0 {name=l101 lab=SENSE}
C {lab_pin.sym} 620 1450 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M25 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 20 1830 0 1 {name=l104 lab=TIMER}
C {lab_pin.sym} -20 1800 0 0 {name=l105 lab=VP}
C {lab_pin.sym} 20 1800 0 1 {name=l106 lab=VDD}
T {charges C1 with one unit current} 60 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1950 0 0 {name=M26 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1920 0 1 {name=l107 lab=TIMER}
C {lab_pin.sym} 320 1980 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 280 1950 0 0 {name=l109 lab=SENSEB}
C {lab_pin.sym} 320 1950 0 1 {name=l110 lab=VSS}
T {reset while low or starting} 360 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1950 0 0 {name=M27 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1920 0 1 {name=l111 lab=TIMER}
C {lab_pin.sym} 620 1980 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 580 1950 0 0 {name=l113 lab=START}
C {lab_pin.sym} 620 1950 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 1950 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 1920 0 1 {name=l115 lab=TIMER}
C {lab_pin.sym} 20 1980 0 1 {name=l116 lab=VSS}
T {about 1.4 us at the unit current, long enough that the start-up overshoot has decayed to within 5%} 80 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=M28 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 920 1830 0 1 {name=l118 lab=TIMERB}
C {lab_pin.sym} 880 1800 0 0 {name=l119 lab=TIMER}
C {lab_pin.sym} 920 1800 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1950 0 0 {name=M29 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1920 0 1 {name=l121 lab=TIMERB}
C {lab_pin.sym} 920 1980 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 880 1950 0 0 {name=l123 lab=TIMER}
C {lab_pin.sym} 920 1950 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=M30 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1220 1830 0 1 {name=l126 lab=BIAS_OK}
C {lab_pin.sym} 1180 1800 0 0 {name=l127 lab=TIMERB}
C {lab_pin.sym} 1220 1800 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1950 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1920 0 1 {name=l129 lab=BIAS_OK}
C {lab_pin.sym} 1220 1980 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1180 1950 0 0 {name=l131 lab=TIMERB}
C {lab_pin.sym} 1220 1950 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M51 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l134 lab=P3A}
C {lab_pin.sym} 1480 0 0 0 {name=l135 lab=VP}
C {lab_pin.sym} 1520 0 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M52 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l137 lab=P3B}
C {lab_pin.sym} 1820 30 0 1 {name=l138 lab=VN}
C {lab_pin.sym} 1780 0 0 0 {name=l139 lab=VP}
C {lab_pin.sym} 1820 0 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M53 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l142 lab=P3B}
C {lab_pin.sym} 2080 0 0 0 {name=l143 lab=VP}
C {lab_pin.sym} 2120 0 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M54 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 2420 30 0 1 {name=l146 lab=P4A}
C {lab_pin.sym} 2380 0 0 0 {name=l147 lab=VP}
C {lab_pin.sym} 2420 0 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M55 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l149 lab=P4B}
C {lab_pin.sym} 2720 30 0 1 {name=l150 lab=VP}
C {lab_pin.sym} 2680 0 0 0 {name=l151 lab=VP}
C {lab_pin.sym} 2720 0 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M56 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 3020 30 0 1 {name=l154 lab=P4B}
C {lab_pin.sym} 2980 0 0 0 {name=l155 lab=VP}
C {lab_pin.sym} 3020 0 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=M32 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l157 lab=VP}
C {lab_pin.sym} 1520 180 0 1 {name=l158 lab=RS}
C {lab_pin.sym} 1480 150 0 0 {name=l159 lab=VN}
C {lab_pin.sym} 1520 150 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=M33 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l161 lab=VP}
C {lab_pin.sym} 1820 180 0 1 {name=l162 lab=RS}
C {lab_pin.sym} 1780 150 0 0 {name=l163 lab=VN}
C {lab_pin.sym} 1820 150 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=M34 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 1 {name=l165 lab=VP}
C {lab_pin.sym} 2120 180 0 1 {name=l166 lab=RS}
C {lab_pin.sym} 2080 150 0 0 {name=l167 lab=VN}
C {lab_pin.sym} 2120 150 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1450 0 0 {name=M35 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1420 0 1 {name=l169 lab=SENSE}
C {lab_pin.sym} 1520 1480 0 1 {name=l170 lab=RK}
C {lab_pin.sym} 1480 1450 0 0 {name=l171 lab=VN}
C {lab_pin.sym} 1520 1450 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1450 0 0 {name=M36 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1420 0 1 {name=l173 lab=SENSE}
C {lab_pin.sym} 1820 1480 0 1 {name=l174 lab=RK}
C {lab_pin.sym} 1780 1450 0 0 {name=l175 lab=VN}
C {lab_pin.sym} 1820 1450 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1450 0 0 {name=M37 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1420 0 1 {name=l177 lab=SENSE}
C {lab_pin.sym} 2120 1480 0 1 {name=l178 lab=RK}
C {lab_pin.sym} 2080 1450 0 0 {name=l179 lab=VN}
C {lab_pin.sym} 2120 1450 0 1 {name=l180 lab=VSS}
T {SUPPLY DETECTOR} 0 2200 0 0 0.3 0.3 {}
T {DET falls once k VDD - I (R3 || R4) exceeds VN. VN falls with temperature and I R rises, and the sizes balance the two} 0 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 20 2300 0 0 {name=R3 W=0.35 L=693 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 2270 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 20 2330 0 1 {name=l182 lab=TAP}
C {lab_pin.sym} 0 2300 0 0 {name=l183 lab=VSS}
T {divider top, centres the highest rising and lowest falling trips over the corners in 1.35 to 1.55 V} 80 2290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 20 2450 0 0 {name=R4 W=0.35 L=718 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 2420 0 1 {name=l184 lab=TAP}
C {lab_pin.sym} 20 2480 0 1 {name=l185 lab=HYS}
C {lab_pin.sym} 0 2450 0 0 {name=l186 lab=VSS}
T {divider bottom, sets the rising trip} 80 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 20 2600 0 0 {name=R5 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 2570 0 1 {name=l187 lab=HYS}
C {lab_pin.sym} 20 2630 0 1 {name=l188 lab=FOOT}
C {lab_pin.sym} 0 2600 0 0 {name=l189 lab=VSS}
T {shorted while the supply is low, 34 to 46 mV of hysteresis. Short, because the trip spread over the corners leaves only about 50 mV of the window for hysteresis and margins} 80 2590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2600 0 0 {name=M38 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2570 0 1 {name=l190 lab=HYS}
C {lab_pin.sym} 320 2630 0 1 {name=l191 lab=FOOT}
C {lab_pin.sym} 280 2600 0 0 {name=l192 lab=SUPPLY_LOW}
C {lab_pin.sym} 320 2600 0 1 {name=l193 lab=VSS}
T {hysteresis switch} 360 2590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2750 0 0 {name=M39 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2720 0 1 {name=l194 lab=FOOT}
C {lab_pin.sym} 320 2780 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 280 2750 0 0 {name=l196 lab=EN}
C {lab_pin.sym} 320 2750 0 1 {name=l197 lab=VSS}
T {divider off while EN is low} 360 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2300 0 0 {name=M40 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2270 0 1 {name=l198 lab=TAP}
C {lab_pin.sym} 620 2330 0 1 {name=l199 lab=RD}
C {lab_pin.sym} 580 2300 0 0 {name=l200 lab=VN}
C {lab_pin.sym} 620 2300 0 1 {name=l201 lab=VSS}
T {replica of M2, pulls one branch current out of the tap} 660 2290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2300 0 0 {name=M41 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2270 0 1 {name=l202 lab=TAP}
C {lab_pin.sym} 920 2330 0 1 {name=l203 lab=RD}
C {lab_pin.sym} 880 2300 0 0 {name=l204 lab=VN}
C {lab_pin.sym} 920 2300 0 1 {name=l205 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2300 0 0 {name=M42 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 1 {name=l206 lab=TAP}
C {lab_pin.sym} 1220 2330 0 1 {name=l207 lab=RD}
C {lab_pin.sym} 1180 2300 0 0 {name=l208 lab=VN}
C {lab_pin.sym} 1220 2300 0 1 {name=l209 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2300 0 0 {name=M43 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2270 0 1 {name=l210 lab=TAP}
C {lab_pin.sym} 1520 2330 0 1 {name=l211 lab=RD}
C {lab_pin.sym} 1480 2300 0 0 {name=l212 lab=VN}
C {lab_pin.sym} 1520 2300 0 1 {name=l213 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 2450 0 0 {name=R6 W=0.35 L=106.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 2420 0 1 {name=l214 lab=RD}
C {lab_pin.sym} 620 2480 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 600 2450 0 0 {name=l216 lab=VSS}
T {copy of R1} 680 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2300 0 0 {name=M44 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2270 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1820 2330 0 1 {name=l218 lab=DET}
C {lab_pin.sym} 1780 2300 0 0 {name=l219 lab=VP}
C {lab_pin.sym} 1820 2300 0 1 {name=l220 lab=VDD}
T {one unit current} 1860 2290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2450 0 0 {name=M45 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2420 0 1 {name=l221 lab=DET}
C {lab_pin.sym} 1820 2480 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 1780 2450 0 0 {name=l223 lab=TAP}
C {lab_pin.sym} 1820 2450 0 1 {name=l224 lab=VSS}
T {copy of M1, trips once the tap rises above VN} 1860 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2300 0 0 {name=M46 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2270 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 2120 2330 0 1 {name=l226 lab=SUPPLY_OK}
C {lab_pin.sym} 2080 2300 0 0 {name=l227 lab=DET}
C {lab_pin.sym} 2120 2300 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2450 0 0 {name=M47 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2420 0 1 {name=l229 lab=SUPPLY_OK}
C {lab_pin.sym} 2120 2480 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 2080 2450 0 0 {name=l231 lab=DET}
C {lab_pin.sym} 2120 2450 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2300 0 0 {name=M48 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2270 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 2420 2330 0 1 {name=l234 lab=SUPPLY_LOW}
C {lab_pin.sym} 2380 2300 0 0 {name=l235 lab=SUPPLY_OK}
C {lab_pin.sym} 2420 2300 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2450 0 0 {name=M49 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2420 0 1 {name=l237 lab=SUPPLY_LOW}
C {lab_pin.sym} 2420 2480 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 2380 2450 0 0 {name=l239 lab=SUPPLY_OK}
C {lab_pin.sym} 2420 2450 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2450 0 0 {name=M50 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2420 0 1 {name=l241 lab=TIMER}
C {lab_pin.sym} 2720 2480 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 2680 2450 0 0 {name=l243 lab=SUPPLY_LOW}
C {lab_pin.sym} 2720 2450 0 1 {name=l244 lab=VSS}
T {holds the timer while the supply is low} 2760 2440 0 0 0.15 0.15 {}
