v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p8 lab=EN}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=IB}
C {opin.sym} -600 -320 0 0 {name=p4 lab=VDI}
C {opin.sym} -600 -300 0 0 {name=p5 lab=VCMI}
C {opin.sym} -600 -280 0 0 {name=p6 lab=VCMO}
C {opin.sym} -600 -260 0 0 {name=p7 lab=VDUMP}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input diode, 1 uA, same as the other consumers} 60 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=PBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=PBIAS}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=PBIAS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
T {pmos reference, wide for low saturation voltage} 660 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M4 L=4 W=0.84 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l14 lab=VDI}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=PBIAS}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VDD}
T {1.1 uA into the replica} 60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M5 L=1 W=1 nf=1 mult=176 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l17 lab=VDI}
C {lab_pin.sym} 20 480 0 1 {name=l18 lab=PDREF}
C {lab_pin.sym} -20 450 0 0 {name=l19 lab=VDI}
C {lab_pin.sym} 20 450 0 1 {name=l20 lab=VSS}
T {176 copies of the pixel DI at about 10 nA each} 60 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M6 L=1 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=PDREF}
C {lab_pin.sym} 20 630 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l23 lab=PDREF}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=VSS}
T {sets the photodiode node near 0.5 V} 60 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 450 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l25 lab=VDI}
C {lab_pin.sym} 320 480 0 1 {name=l26 lab=VSS}
T {7 pF, holds VDI against steering edges and the array's gate charge at wake} 380 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M7 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 930 0 1 {name=l28 lab=CMOREF}
C {lab_pin.sym} -20 900 0 0 {name=l29 lab=PBIAS}
C {lab_pin.sym} 20 900 0 1 {name=l30 lab=VDD}
T {0.5 uA} 60 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=M8 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l31 lab=CMOREF}
C {lab_pin.sym} 20 1080 0 1 {name=l32 lab=CMOTAP}
C {lab_pin.sym} -20 1050 0 0 {name=l33 lab=CMOREF}
C {lab_pin.sym} 20 1050 0 1 {name=l34 lab=VSS}
T {Vgs plus IR, their corner shifts cancel} 60 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 20 1200 0 0 {name=R1 W=0.35 L=260 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 1170 0 1 {name=l35 lab=CMOTAP}
C {lab_pin.sym} 20 1230 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 0 1200 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=M9 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 320 930 0 1 {name=l39 lab=NGATE}
C {lab_pin.sym} 280 900 0 0 {name=l40 lab=PBIAS}
C {lab_pin.sym} 320 900 0 1 {name=l41 lab=VDD}
T {0.5 uA diamond bias} 360 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1050 0 0 {name=M10 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1020 0 1 {name=l42 lab=NGATE}
C {lab_pin.sym} 320 1080 0 1 {name=l43 lab=CMOREF}
C {lab_pin.sym} 280 1050 0 0 {name=l44 lab=NGATE}
C {lab_pin.sym} 320 1050 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1050 0 0 {name=M11 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1020 0 1 {name=l46 lab=CMOREF}
C {lab_pin.sym} 620 1080 0 1 {name=l47 lab=PGATE}
C {lab_pin.sym} 580 1050 0 0 {name=l48 lab=PGATE}
C {lab_pin.sym} 620 1050 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M12 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l50 lab=PGATE}
C {lab_pin.sym} 620 1230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 580 1200 0 0 {name=l52 lab=NSINK}
C {lab_pin.sym} 620 1200 0 1 {name=l53 lab=VSS}
T {sink copied from the same pmos unit as M9} 660 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M13 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 920 930 0 1 {name=l55 lab=NSINK}
C {lab_pin.sym} 880 900 0 0 {name=l56 lab=PBIAS}
C {lab_pin.sym} 920 900 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1050 0 0 {name=M14 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1020 0 1 {name=l58 lab=NSINK}
C {lab_pin.sym} 920 1080 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 880 1050 0 0 {name=l60 lab=NSINK}
C {lab_pin.sym} 920 1050 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=M15 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1220 930 0 1 {name=l63 lab=VCMO}
C {lab_pin.sym} 1180 900 0 0 {name=l64 lab=NGATE}
C {lab_pin.sym} 1220 900 0 1 {name=l65 lab=VSS}
T {push-pull output, 1 uA quiescent} 1260 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1050 0 0 {name=M16 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 1 {name=l66 lab=VCMO}
C {lab_pin.sym} 1220 1080 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1180 1050 0 0 {name=l68 lab=PGATE}
C {lab_pin.sym} 1220 1050 0 1 {name=l69 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 1050 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1520 1020 0 1 {name=l70 lab=VCMO}
C {lab_pin.sym} 1520 1080 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R2 W=0.35 L=1185 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 1 {name=l72 lab=VCMO}
C {lab_pin.sym} 0 1530 0 1 {name=l73 lab=CMIREF}
C {lab_pin.sym} -20 1500 0 0 {name=l74 lab=VSS}
T {divider from VCMO, about 0.5 uA} 60 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1650 0 0 {name=R3 W=0.35 L=485 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1620 0 1 {name=l75 lab=CMIREF}
C {lab_pin.sym} 0 1680 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} -20 1650 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=M17 L=4 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 320 1530 0 1 {name=l79 lab=CMIGATE}
C {lab_pin.sym} 280 1500 0 0 {name=l80 lab=PBIAS}
C {lab_pin.sym} 320 1500 0 1 {name=l81 lab=VDD}
T {0.1 uA into the replica M18} 360 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1650 0 0 {name=M18 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1620 0 1 {name=l82 lab=CMIGATE}
C {lab_pin.sym} 320 1680 0 1 {name=l83 lab=CMIREF}
C {lab_pin.sym} 280 1650 0 0 {name=l84 lab=CMIGATE}
C {lab_pin.sym} 320 1650 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=M19 L=4 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 620 1530 0 1 {name=l87 lab=CMIFOLD}
C {lab_pin.sym} 580 1500 0 0 {name=l88 lab=PBIAS}
C {lab_pin.sym} 620 1500 0 1 {name=l89 lab=VDD}
T {2.5 uA, sets the recovery after a kick} 660 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1650 0 0 {name=M20 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1620 0 1 {name=l90 lab=CMIFOLD}
C {lab_pin.sym} 620 1680 0 1 {name=l91 lab=VCMI}
C {lab_pin.sym} 580 1650 0 0 {name=l92 lab=CMIGATE}
C {lab_pin.sym} 620 1650 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1650 0 0 {name=M21 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1620 0 1 {name=l94 lab=VCMI}
C {lab_pin.sym} 920 1680 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 880 1650 0 0 {name=l96 lab=CMIFOLD}
C {lab_pin.sym} 920 1650 0 1 {name=l97 lab=VSS}
T {sinks the kick} 960 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1220 1650 0 0 {name=R4 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1620 0 1 {name=l98 lab=CMIFOLD}
C {lab_pin.sym} 1220 1680 0 1 {name=l99 lab=VCMI}
C {lab_pin.sym} 1200 1650 0 0 {name=l100 lab=VSS}
T {damps the follower loop} 1280 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 1650 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1520 1620 0 1 {name=l101 lab=VCMI}
C {lab_pin.sym} 1520 1680 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=M22 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l103 lab=DUMPREF}
C {lab_pin.sym} 20 2030 0 1 {name=l104 lab=DUMPSET}
C {lab_pin.sym} -20 2000 0 0 {name=l105 lab=NGATE}
C {lab_pin.sym} 20 2000 0 1 {name=l106 lab=VSS}
T {copies VCMO across R6} 60 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 20 1850 0 0 {name=R5 W=0.35 L=185 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 1820 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 20 1880 0 1 {name=l108 lab=DUMPREF}
C {lab_pin.sym} 0 1850 0 0 {name=l109 lab=VSS}
T {drop = VCMO x R5 / R6} 80 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 20 2150 0 0 {name=R6 W=0.35 L=1940 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 2120 0 1 {name=l110 lab=DUMPSET}
C {lab_pin.sym} 20 2180 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 0 2150 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=M23 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l113 lab=DUMPREF}
C {lab_pin.sym} 320 2030 0 1 {name=l114 lab=DUMPGATE}
C {lab_pin.sym} 280 2000 0 0 {name=l115 lab=DUMPGATE}
C {lab_pin.sym} 320 2000 0 1 {name=l116 lab=VDD}
T {replica of one M25 unit} 360 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2150 0 0 {name=M24 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2120 0 1 {name=l117 lab=DUMPGATE}
C {lab_pin.sym} 320 2180 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 280 2150 0 0 {name=l119 lab=IB}
C {lab_pin.sym} 320 2150 0 1 {name=l120 lab=VSS}
T {0.1 uA} 360 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=M25 L=1 W=0.84 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l121 lab=VDUMP}
C {lab_pin.sym} 620 2030 0 1 {name=l122 lab=PASSGATE}
C {lab_pin.sym} 580 2000 0 0 {name=l123 lab=DUMPGATE}
C {lab_pin.sym} 620 2000 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2150 0 0 {name=M26 L=2 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2120 0 1 {name=l125 lab=PASSGATE}
C {lab_pin.sym} 620 2180 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 580 2150 0 0 {name=l127 lab=IB}
C {lab_pin.sym} 620 2150 0 1 {name=l128 lab=VSS}
T {1 uA, sets how fast the pass gate slews} 660 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 2000 0 0 {name=M27 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 920 2030 0 1 {name=l130 lab=VDUMP}
C {lab_pin.sym} 880 2000 0 0 {name=l131 lab=PASSGATE}
C {lab_pin.sym} 920 2000 0 1 {name=l132 lab=VDD}
T {pass device, 41 uA at 0.125 V, high Vt against leakage while the line is at VSS} 960 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 2000 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l133 lab=VDUMP}
C {lab_pin.sym} 1220 2030 0 1 {name=l134 lab=VSS}
T {22 pF, takes the gate kick of 4096 dump devices} 1280 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1220 2300 0 0 {name=R7 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 2270 0 1 {name=l135 lab=PASSGATE}
C {lab_pin.sym} 1220 2330 0 1 {name=l136 lab=DAMP}
C {lab_pin.sym} 1200 2300 0 0 {name=l137 lab=VSS}
T {series RC on the pass gate damps the loop} 1280 2290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 2300 0 0 {name=C5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1520 2270 0 1 {name=l138 lab=DAMP}
C {lab_pin.sym} 1520 2330 0 1 {name=l139 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=M28 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 20 2630 0 1 {name=l141 lab=ENB}
C {lab_pin.sym} -20 2600 0 0 {name=l142 lab=EN}
C {lab_pin.sym} 20 2600 0 1 {name=l143 lab=VDD}
T {enable inverter, long against leakage} 60 2590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2750 0 0 {name=M29 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2720 0 1 {name=l144 lab=ENB}
C {lab_pin.sym} 20 2780 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} -20 2750 0 0 {name=l146 lab=EN}
C {lab_pin.sym} 20 2750 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 2600 0 0 {name=M30 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2570 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 320 2630 0 1 {name=l149 lab=PBIAS}
C {lab_pin.sym} 280 2600 0 0 {name=l150 lab=EN}
C {lab_pin.sym} 320 2600 0 1 {name=l151 lab=VDD}
T {mirrors off} 360 2590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2750 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2720 0 1 {name=l152 lab=IB}
C {lab_pin.sym} 320 2780 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 280 2750 0 0 {name=l154 lab=ENB}
C {lab_pin.sym} 320 2750 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2600 0 0 {name=M32 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2570 0 1 {name=l156 lab=NGATE}
C {lab_pin.sym} 620 2630 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 580 2600 0 0 {name=l158 lab=ENB}
C {lab_pin.sym} 620 2600 0 1 {name=l159 lab=VSS}
T {followers off} 660 2590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2750 0 0 {name=M33 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2720 0 1 {name=l160 lab=NSINK}
C {lab_pin.sym} 620 2780 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 580 2750 0 0 {name=l162 lab=ENB}
C {lab_pin.sym} 620 2750 0 1 {name=l163 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=M34 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=l164 lab=CMIGATE}
C {lab_pin.sym} 920 2630 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 880 2600 0 0 {name=l166 lab=ENB}
C {lab_pin.sym} 920 2600 0 1 {name=l167 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2750 0 0 {name=M36 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2720 0 1 {name=l168 lab=VCMI}
T {VCMI and VCMO to VSS} 1260 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2780 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1180 2750 0 0 {name=l170 lab=ENB}
C {lab_pin.sym} 1220 2750 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2600 0 0 {name=M37 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 1 {name=l172 lab=VCMO}
C {lab_pin.sym} 1520 2630 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1480 2600 0 0 {name=l174 lab=ENB}
C {lab_pin.sym} 1520 2600 0 1 {name=l175 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2900 0 0 {name=M38 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2870 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 1520 2930 0 1 {name=l177 lab=PASSGATE}
C {lab_pin.sym} 1480 2900 0 0 {name=l178 lab=EN}
C {lab_pin.sym} 1520 2900 0 1 {name=l179 lab=VDD}
T {pass device off} 1560 2890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2900 0 0 {name=M39 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2870 0 1 {name=l180 lab=VDUMP}
C {lab_pin.sym} 1820 2930 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1780 2900 0 0 {name=l182 lab=ENB}
C {lab_pin.sym} 1820 2900 0 1 {name=l183 lab=VSS}
T {dump line to VSS, so node D of every pixel on the dump sits at zero bias} 1860 2890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2900 0 0 {name=M40 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2870 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 1220 2930 0 1 {name=l185 lab=DUMPGATE}
C {lab_pin.sym} 1180 2900 0 0 {name=l186 lab=EN}
C {lab_pin.sym} 1220 2900 0 1 {name=l187 lab=VDD}
T {sense device off} 1260 2890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=M35 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l188 lab=VDI}
C {lab_pin.sym} 1220 2630 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 1180 2600 0 0 {name=l190 lab=ENB}
C {lab_pin.sym} 1220 2600 0 1 {name=l191 lab=VSS}
T {VDI to VSS, so every DI is off and no photodiode node is charged} 1260 2590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=M42 L=1 W=1 nf=1 mult=28 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l192 lab=SENSE}
C {lab_pin.sym} 620 480 0 1 {name=l193 lab=PDREF}
C {lab_pin.sym} 580 450 0 0 {name=l194 lab=VDI}
C {lab_pin.sym} 620 450 0 1 {name=l195 lab=VSS}
T {28 more replica copies, a sixth of the replica's current} 660 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M43 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l196 lab=VDD}
C {lab_pin.sym} 620 330 0 1 {name=l197 lab=SENSE}
C {lab_pin.sym} 580 300 0 0 {name=l198 lab=SENSE}
C {lab_pin.sym} 620 300 0 1 {name=l199 lab=VDD}
T {folds the sensed current} 660 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=M44 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 920 330 0 1 {name=l201 lab=BOOSTGATE}
C {lab_pin.sym} 880 300 0 0 {name=l202 lab=SENSE}
C {lab_pin.sym} 920 300 0 1 {name=l203 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M45 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 1220 330 0 1 {name=l205 lab=BOOSTGATE}
C {lab_pin.sym} 1180 300 0 0 {name=l206 lab=BOOSTGATE}
C {lab_pin.sym} 1220 300 0 1 {name=l207 lab=VDD}
T {takes what the sensed current leaves of 0.35 uA} 1260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M46 L=0.5 W=1 nf=1 mult=21 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 1520 330 0 1 {name=l209 lab=VDI}
C {lab_pin.sym} 1480 300 0 0 {name=l210 lab=BOOSTGATE}
C {lab_pin.sym} 1520 300 0 1 {name=l211 lab=VDD}
T {21 times that into VDI, about 0.7 uA settled and 7 uA at wake} 1560 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=M47 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l212 lab=BOOSTGATE}
C {lab_pin.sym} 1220 480 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1180 450 0 0 {name=l214 lab=NSINK}
C {lab_pin.sym} 1220 450 0 1 {name=l215 lab=VSS}
T {0.35 uA} 1260 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2900 0 0 {name=M48 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2870 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} 920 2930 0 1 {name=l217 lab=BOOSTGATE}
C {lab_pin.sym} 880 2900 0 0 {name=l218 lab=EN}
C {lab_pin.sym} 920 2900 0 1 {name=l219 lab=VDD}
T {boost off} 960 2890 0 0 0.15 0.15 {}
