v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=PD}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=VDI}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=DUMP}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=SDUMP}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=SP0}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=SP1}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=SP2}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=SP3}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=SP4}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=SP5}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=SP6}
C {ipin.sym} -400 -340 0 0 {name=p14 lab=SP7}
C {ipin.sym} -400 -320 0 0 {name=p15 lab=SP8}
C {ipin.sym} -400 -300 0 0 {name=p16 lab=SN0}
C {ipin.sym} -400 -280 0 0 {name=p17 lab=SN1}
C {ipin.sym} -400 -260 0 0 {name=p18 lab=SN2}
C {ipin.sym} -400 -240 0 0 {name=p19 lab=SN3}
C {ipin.sym} -400 -220 0 0 {name=p20 lab=SN4}
C {ipin.sym} -400 -200 0 0 {name=p21 lab=SN5}
C {ipin.sym} -400 -180 0 0 {name=p22 lab=SN6}
C {ipin.sym} -400 -160 0 0 {name=p23 lab=SN7}
C {ipin.sym} -400 -140 0 0 {name=p24 lab=SN8}
C {iopin.sym} -400 -120 0 0 {name=p25 lab=DP0}
C {iopin.sym} -400 -100 0 0 {name=p26 lab=DP1}
C {iopin.sym} -400 -80 0 0 {name=p27 lab=DP2}
C {iopin.sym} -400 -60 0 0 {name=p28 lab=DP3}
C {iopin.sym} -400 -40 0 0 {name=p30 lab=DP5}
C {iopin.sym} -400 -20 0 0 {name=p31 lab=DP6}
C {iopin.sym} -400 0 0 0 {name=p32 lab=DP7}
C {iopin.sym} -400 20 0 0 {name=p33 lab=DP8}
C {iopin.sym} -400 40 0 0 {name=p34 lab=DN0}
C {iopin.sym} -400 60 0 0 {name=p35 lab=DN1}
C {iopin.sym} -400 80 0 0 {name=p36 lab=DN2}
C {iopin.sym} -400 100 0 0 {name=p37 lab=DN3}
C {iopin.sym} -400 120 0 0 {name=p39 lab=DN5}
C {iopin.sym} -400 140 0 0 {name=p40 lab=DN6}
C {iopin.sym} -400 160 0 0 {name=p41 lab=DN7}
C {iopin.sym} -400 180 0 0 {name=p42 lab=DN8}
C {iopin.sym} -400 200 0 0 {name=p43 lab=CP}
C {iopin.sym} -400 220 0 0 {name=p44 lab=CN}
C {ipin.sym} -400 240 0 0 {name=p45 lab=RSTR}
C {ipin.sym} -400 260 0 0 {name=p46 lab=RSTC}
C {ipin.sym} -400 280 0 0 {name=p47 lab=SEL}
C {iopin.sym} -400 300 0 0 {name=p48 lab=COLP}
C {iopin.sym} -400 320 0 0 {name=p49 lab=COLN}
T {Node D sits at VDD - Vgs of whichever steering device conducts, so it does not follow the capacitors.} 0 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VDI}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {DI: L = 1 um keeps PD fixed against moves of node D} 40 -60 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=DP0}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=SP0}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=D}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {steering: minimum W keeps C_D small, L = 4 um: node D moves with their threshold mismatch} 340 -60 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=DP1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=SP1}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=D}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=DP2}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=SP2}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=D}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=DP3}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=SP3}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=D}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=CP}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=SP4}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=D}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M7 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=DP5}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=SP5}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=D}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=M8 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l29 lab=DP6}
C {lab_pin.sym} 280 220 0 0 {name=l30 lab=SP6}
C {lab_pin.sym} 320 250 0 1 {name=l31 lab=D}
C {lab_pin.sym} 320 220 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M9 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l33 lab=DP7}
C {lab_pin.sym} 580 220 0 0 {name=l34 lab=SP7}
C {lab_pin.sym} 620 250 0 1 {name=l35 lab=D}
C {lab_pin.sym} 620 220 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M10 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l37 lab=DP8}
C {lab_pin.sym} 880 220 0 0 {name=l38 lab=SP8}
C {lab_pin.sym} 920 250 0 1 {name=l39 lab=D}
C {lab_pin.sym} 920 220 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=M11 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l41 lab=DN0}
C {lab_pin.sym} 1180 220 0 0 {name=l42 lab=SN0}
C {lab_pin.sym} 1220 250 0 1 {name=l43 lab=D}
C {lab_pin.sym} 1220 220 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=M12 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l45 lab=DN1}
C {lab_pin.sym} 1480 220 0 0 {name=l46 lab=SN1}
C {lab_pin.sym} 1520 250 0 1 {name=l47 lab=D}
C {lab_pin.sym} 1520 220 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M13 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=DN2}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=SN2}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=D}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=M14 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l53 lab=DN3}
C {lab_pin.sym} 280 440 0 0 {name=l54 lab=SN3}
C {lab_pin.sym} 320 470 0 1 {name=l55 lab=D}
C {lab_pin.sym} 320 440 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=M15 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l57 lab=CN}
C {lab_pin.sym} 580 440 0 0 {name=l58 lab=SN4}
C {lab_pin.sym} 620 470 0 1 {name=l59 lab=D}
C {lab_pin.sym} 620 440 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=M16 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l61 lab=DN5}
C {lab_pin.sym} 880 440 0 0 {name=l62 lab=SN5}
C {lab_pin.sym} 920 470 0 1 {name=l63 lab=D}
C {lab_pin.sym} 920 440 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=M17 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l65 lab=DN6}
C {lab_pin.sym} 1180 440 0 0 {name=l66 lab=SN6}
C {lab_pin.sym} 1220 470 0 1 {name=l67 lab=D}
C {lab_pin.sym} 1220 440 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=M18 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 410 0 1 {name=l69 lab=DN7}
C {lab_pin.sym} 1480 440 0 0 {name=l70 lab=SN7}
C {lab_pin.sym} 1520 470 0 1 {name=l71 lab=D}
C {lab_pin.sym} 1520 440 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M19 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=DN8}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=SN8}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=D}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=M20 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l77 lab=DUMP}
C {lab_pin.sym} 280 660 0 0 {name=l78 lab=SDUMP}
C {lab_pin.sym} 320 690 0 1 {name=l79 lab=D}
C {lab_pin.sym} 320 660 0 1 {name=l80 lab=VSS}
T {dump: same as the steering devices, so D does not move} 340 600 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 660 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 580 660 0 0 {name=l82 lab=RSTR}
C {lab_pin.sym} 620 690 0 1 {name=l83 lab=RB}
C {lab_pin.sym} 620 660 0 1 {name=l84 lab=VDD}
T {reset decode: NAND of the active-high row and column lines, so a capacitor's reset gate moves only when its own pixel resets} 640 560 0 0 0.12 0.12 {}
T {NAND pull-up: high Vt, leaks only while its pixel resets} 640 600 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 660 0 0 {name=M22 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 880 660 0 0 {name=l86 lab=RB}
C {lab_pin.sym} 920 690 0 1 {name=l87 lab=CP}
C {lab_pin.sym} 920 660 0 1 {name=l88 lab=VDD}
T {reset: high Vt, L = 1 um and a minimum drain on the capacitor} 940 600 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 660 0 0 {name=M23 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1180 660 0 0 {name=l90 lab=RSTC}
C {lab_pin.sym} 1220 690 0 1 {name=l91 lab=RB}
C {lab_pin.sym} 1220 660 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 660 0 0 {name=M24 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1480 660 0 0 {name=l94 lab=RB}
C {lab_pin.sym} 1520 690 0 1 {name=l95 lab=CN}
C {lab_pin.sym} 1520 660 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=M29 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l125 lab=RB}
C {lab_pin.sym} 1780 660 0 0 {name=l126 lab=RSTR}
C {lab_pin.sym} 1820 690 0 1 {name=l127 lab=RX}
C {lab_pin.sym} 1820 660 0 1 {name=l128 lab=VSS}
T {NAND pull-down: a long stack, off through hold and power-down} 1840 600 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=M30 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l129 lab=RX}
C {lab_pin.sym} 2080 660 0 0 {name=l130 lab=RSTC}
C {lab_pin.sym} 2120 690 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2120 660 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=C1 model=cap_mim_m3_1 W=7.43 L=7.43 MF=1 spiceprefix=X}
T {115 fF units, two in parallel on each node, drawn as a common-centroid 2x2; with the node's 89 fF of extracted wiring they make 320 fF} 40 800 0 0 0.12 0.12 {}
C {lab_pin.sym} 0 850 0 1 {name=l117 lab=CP}
C {lab_pin.sym} 0 910 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 880 0 0 {name=C2 model=cap_mim_m3_1 W=7.43 L=7.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 850 0 1 {name=l119 lab=CP}
C {lab_pin.sym} 150 910 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 880 0 0 {name=C3 model=cap_mim_m3_1 W=7.43 L=7.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 850 0 1 {name=l121 lab=CN}
C {lab_pin.sym} 300 910 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 880 0 0 {name=C4 model=cap_mim_m3_1 W=7.43 L=7.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 850 0 1 {name=l123 lab=CN}
C {lab_pin.sym} 450 910 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 880 0 0 {name=M25 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 580 880 0 0 {name=l102 lab=CP}
C {lab_pin.sym} 620 910 0 1 {name=l103 lab=FP}
C {lab_pin.sym} 620 880 0 1 {name=l104 lab=VSS}
T {follower: L = 0.5 um, W = 1 um keeps Vgs near 0.7 V at 2 uA} 640 820 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 880 0 0 {name=M26 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 850 0 1 {name=l105 lab=FP}
C {lab_pin.sym} 880 880 0 0 {name=l106 lab=SEL}
C {lab_pin.sym} 920 910 0 1 {name=l107 lab=COLP}
C {lab_pin.sym} 920 880 0 1 {name=l108 lab=VSS}
T {row select: low Vt and W = 4 um, so its drop, which moves with the signal and with its threshold mismatch, stays small beside the follower} 940 820 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 880 0 0 {name=M27 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1180 880 0 0 {name=l110 lab=CN}
C {lab_pin.sym} 1220 910 0 1 {name=l111 lab=FN}
C {lab_pin.sym} 1220 880 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 880 0 0 {name=M28 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 850 0 1 {name=l113 lab=FN}
C {lab_pin.sym} 1480 880 0 0 {name=l114 lab=SEL}
C {lab_pin.sym} 1520 910 0 1 {name=l115 lab=COLN}
C {lab_pin.sym} 1520 880 0 1 {name=l116 lab=VSS}
