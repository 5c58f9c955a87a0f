v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=BUSP}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=BUSN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=INP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=INN}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=OUTP}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=VCMI}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=VCMO}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=PH_SAMPLE}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=PH_AMP}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=CAL}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=SHORT}
T {CAPACITORS} -100 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=CSP1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 0 190 0 1 {name=l2 lab=BOTP}
T {Cs is two 0.5 pF units, kTC 64 uV and 7 tau in 250 ns} 60 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 160 0 0 {name=CSP2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 130 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 400 190 0 1 {name=l4 lab=BOTP}
T {as CSP1} 460 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 160 0 0 {name=CSN1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 130 0 1 {name=l5 lab=INN}
C {lab_pin.sym} 800 190 0 1 {name=l6 lab=BOTN}
T {as CSP1} 860 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 160 0 0 {name=CSN2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 1 {name=l7 lab=INN}
C {lab_pin.sym} 1200 190 0 1 {name=l8 lab=BOTN}
T {as CSP1} 1260 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=CFP model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l9 lab=INP}
C {lab_pin.sym} 0 350 0 1 {name=l10 lab=PLATEP}
T {Cf is one unit, gain 2} 60 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 320 0 0 {name=CFN model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 290 0 1 {name=l11 lab=INN}
C {lab_pin.sym} 400 350 0 1 {name=l12 lab=PLATEN}
T {as CFP} 460 310 0 0 0.15 0.15 {}
T {BUS SWITCHES} -100 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MBPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l13 lab=BUSP}
C {lab_pin.sym} -20 640 0 0 {name=l14 lab=BUS_ON}
C {lab_pin.sym} 20 670 0 1 {name=l15 lab=BOTP}
C {lab_pin.sym} 20 640 0 1 {name=l16 lab=VSS}
T {low Vt, the bus sits at 0.75 to 1.25 V} 60 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 640 0 0 {name=MBPP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l17 lab=BUSP}
C {lab_pin.sym} 380 640 0 0 {name=l18 lab=BUS_OFF}
C {lab_pin.sym} 420 670 0 1 {name=l19 lab=BOTP}
C {lab_pin.sym} 420 640 0 1 {name=l20 lab=VDD}
T {2/0.35 PMOS half of the bus gate} 460 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 640 0 0 {name=MBNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l21 lab=BUSN}
C {lab_pin.sym} 780 640 0 0 {name=l22 lab=BUS_ON}
C {lab_pin.sym} 820 670 0 1 {name=l23 lab=BOTN}
C {lab_pin.sym} 820 640 0 1 {name=l24 lab=VSS}
T {as MBPN} 860 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 640 0 0 {name=MBNP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l25 lab=BUSN}
C {lab_pin.sym} 1180 640 0 0 {name=l26 lab=BUS_OFF}
C {lab_pin.sym} 1220 670 0 1 {name=l27 lab=BOTN}
C {lab_pin.sym} 1220 640 0 1 {name=l28 lab=VDD}
T {as MBPP} 1260 630 0 0 0.15 0.15 {}
T {INPUT COMMON MODE} -100 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MZP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l29 lab=INP}
C {lab_pin.sym} -20 960 0 0 {name=l30 lab=TOP_ON}
C {lab_pin.sym} 20 990 0 1 {name=l31 lab=VCMI}
C {lab_pin.sym} 20 960 0 1 {name=l32 lab=VSS}
T {small, its charge lands on the summing node} 60 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MZN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l33 lab=INN}
C {lab_pin.sym} 380 960 0 0 {name=l34 lab=TOP_ON}
C {lab_pin.sym} 420 990 0 1 {name=l35 lab=VCMI}
C {lab_pin.sym} 420 960 0 1 {name=l36 lab=VSS}
T {as MZP} 460 950 0 0 0.15 0.15 {}
T {FEEDBACK} -100 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1280 0 0 {name=MFPN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l37 lab=PLATEP}
C {lab_pin.sym} -20 1280 0 0 {name=l38 lab=CALB}
C {lab_pin.sym} 20 1310 0 1 {name=l39 lab=OUTN}
C {lab_pin.sym} 20 1280 0 1 {name=l40 lab=VSS}
T {in the loop, 2/4 keeps its pole above 50 MHz} 60 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1280 0 0 {name=MFPP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1250 0 1 {name=l41 lab=OUTN}
C {lab_pin.sym} 380 1280 0 0 {name=l42 lab=CAL}
C {lab_pin.sym} 420 1310 0 1 {name=l43 lab=PLATEP}
C {lab_pin.sym} 420 1280 0 1 {name=l44 lab=VDD}
T {PMOS half, twice the NMOS width} 460 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1280 0 0 {name=MFNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1250 0 1 {name=l45 lab=PLATEN}
C {lab_pin.sym} 780 1280 0 0 {name=l46 lab=CALB}
C {lab_pin.sym} 820 1310 0 1 {name=l47 lab=OUTP}
C {lab_pin.sym} 820 1280 0 1 {name=l48 lab=VSS}
T {as MFPN} 860 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1280 0 0 {name=MFNP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 1 {name=l49 lab=OUTP}
C {lab_pin.sym} 1180 1280 0 0 {name=l50 lab=CAL}
C {lab_pin.sym} 1220 1310 0 1 {name=l51 lab=PLATEN}
C {lab_pin.sym} 1220 1280 0 1 {name=l52 lab=VDD}
T {as MFPP} 1260 1270 0 0 0.15 0.15 {}
T {OUTPUT SHORT AND PRECHARGE} -100 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MSHN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l53 lab=OUTP}
C {lab_pin.sym} -20 1600 0 0 {name=l54 lab=SHORT_ON}
C {lab_pin.sym} 20 1630 0 1 {name=l55 lab=OUTN}
C {lab_pin.sym} 20 1600 0 1 {name=l56 lab=VSS}
T {output short, 1/0.15 as the bus gates} 60 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=MSHP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l57 lab=OUTN}
C {lab_pin.sym} 380 1600 0 0 {name=l58 lab=SHORT_OFF}
C {lab_pin.sym} 420 1630 0 1 {name=l59 lab=OUTP}
C {lab_pin.sym} 420 1600 0 1 {name=l60 lab=VDD}
T {PMOS half} 460 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=MOPN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l61 lab=OUTP}
C {lab_pin.sym} 780 1600 0 0 {name=l62 lab=SAMPLE_ON}
C {lab_pin.sym} 820 1630 0 1 {name=l63 lab=VCMO}
C {lab_pin.sym} 820 1600 0 1 {name=l64 lab=VSS}
T {outputs to VCMO in the sample phase and at idle, 4 um so that the OTA's trimmed residual into the switch moves the output by under 0.1% FS at ss_cold} 860 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1600 0 0 {name=MOPP L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l65 lab=VCMO}
C {lab_pin.sym} 1180 1600 0 0 {name=l66 lab=SAMPLE_OFF}
C {lab_pin.sym} 1220 1630 0 1 {name=l67 lab=OUTP}
C {lab_pin.sym} 1220 1600 0 1 {name=l68 lab=VDD}
T {PMOS half} 1260 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1760 0 0 {name=MONN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l69 lab=OUTN}
C {lab_pin.sym} -20 1760 0 0 {name=l70 lab=SAMPLE_ON}
C {lab_pin.sym} 20 1790 0 1 {name=l71 lab=VCMO}
C {lab_pin.sym} 20 1760 0 1 {name=l72 lab=VSS}
T {as MOPN} 60 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1760 0 0 {name=MONP L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1730 0 1 {name=l73 lab=VCMO}
C {lab_pin.sym} 380 1760 0 0 {name=l74 lab=SAMPLE_OFF}
C {lab_pin.sym} 420 1790 0 1 {name=l75 lab=OUTN}
C {lab_pin.sym} 420 1760 0 1 {name=l76 lab=VDD}
T {as MOPP} 460 1750 0 0 0.15 0.15 {}
T {CONTROL, high-Vt PMOS so that the gates draw no leakage in power-down} -100 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2080 0 0 {name=MG1A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} -20 2080 0 0 {name=l78 lab=PH_SAMPLE}
C {lab_pin.sym} 20 2110 0 1 {name=l79 lab=G1}
C {lab_pin.sym} 20 2080 0 1 {name=l80 lab=VDD}
T {top plates at VCMI in sample and calibration} 60 2070 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 2080 0 0 {name=MG1B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 2050 0 1 {name=l81 lab=G1}
C {lab_pin.sym} 380 2080 0 0 {name=l82 lab=CAL}
C {lab_pin.sym} 420 2110 0 1 {name=l83 lab=TOP_OFF}
C {lab_pin.sym} 420 2080 0 1 {name=l84 lab=VDD}
T {as MG1A} 460 2070 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2080 0 0 {name=MG1C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l85 lab=TOP_OFF}
C {lab_pin.sym} 780 2080 0 0 {name=l86 lab=PH_SAMPLE}
C {lab_pin.sym} 820 2110 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 820 2080 0 1 {name=l88 lab=VSS}
T {minimum logic} 860 2070 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2080 0 0 {name=MG1D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 1 {name=l89 lab=TOP_OFF}
C {lab_pin.sym} 1180 2080 0 0 {name=l90 lab=CAL}
C {lab_pin.sym} 1220 2110 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 2080 0 1 {name=l92 lab=VSS}
T {as MG1C} 1260 2070 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2240 0 0 {name=MG2A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} -20 2240 0 0 {name=l94 lab=TOP_OFF}
C {lab_pin.sym} 20 2270 0 1 {name=l95 lab=TOP_ON}
C {lab_pin.sym} 20 2240 0 1 {name=l96 lab=VDD}
T {as MG1A} 60 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2240 0 0 {name=MG2B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2210 0 1 {name=l97 lab=TOP_ON}
C {lab_pin.sym} 380 2240 0 0 {name=l98 lab=TOP_OFF}
C {lab_pin.sym} 420 2270 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 420 2240 0 1 {name=l100 lab=VSS}
T {as MG1C} 460 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 2240 0 0 {name=MG3A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 2210 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 780 2240 0 0 {name=l102 lab=PH_SAMPLE}
C {lab_pin.sym} 820 2270 0 1 {name=l103 lab=G3}
C {lab_pin.sym} 820 2240 0 1 {name=l104 lab=VDD}
T {buses on through both phases} 860 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 2240 0 0 {name=MG3B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 2210 0 1 {name=l105 lab=G3}
C {lab_pin.sym} 1180 2240 0 0 {name=l106 lab=PH_AMP}
C {lab_pin.sym} 1220 2270 0 1 {name=l107 lab=BUS_OFF}
C {lab_pin.sym} 1220 2240 0 1 {name=l108 lab=VDD}
T {as MG3A} 1260 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MG3C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l109 lab=BUS_OFF}
C {lab_pin.sym} -20 2400 0 0 {name=l110 lab=PH_SAMPLE}
C {lab_pin.sym} 20 2430 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l112 lab=VSS}
T {as MG1C} 60 2390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MG3D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l113 lab=BUS_OFF}
C {lab_pin.sym} 380 2400 0 0 {name=l114 lab=PH_AMP}
C {lab_pin.sym} 420 2430 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 420 2400 0 1 {name=l116 lab=VSS}
T {as MG1C} 460 2390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 2400 0 0 {name=MG4A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 780 2400 0 0 {name=l118 lab=BUS_OFF}
C {lab_pin.sym} 820 2430 0 1 {name=l119 lab=BUS_ON}
C {lab_pin.sym} 820 2400 0 1 {name=l120 lab=VDD}
T {as MG3A} 860 2390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MG4B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l121 lab=BUS_ON}
C {lab_pin.sym} 1180 2400 0 0 {name=l122 lab=BUS_OFF}
C {lab_pin.sym} 1220 2430 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1220 2400 0 1 {name=l124 lab=VSS}
T {as MG1C} 1260 2390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2560 0 0 {name=MG5A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} -20 2560 0 0 {name=l126 lab=CAL}
C {lab_pin.sym} 20 2590 0 1 {name=l127 lab=CALB}
C {lab_pin.sym} 20 2560 0 1 {name=l128 lab=VDD}
T {as MG3A} 60 2550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2560 0 0 {name=MG5B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2530 0 1 {name=l129 lab=CALB}
C {lab_pin.sym} 380 2560 0 0 {name=l130 lab=CAL}
C {lab_pin.sym} 420 2590 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 420 2560 0 1 {name=l132 lab=VSS}
T {as MG1C} 460 2550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2560 0 0 {name=MG6A L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2530 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 780 2560 0 0 {name=l134 lab=PH_SAMPLE}
C {lab_pin.sym} 820 2590 0 1 {name=l135 lab=SAMPLE_OFF}
C {lab_pin.sym} 820 2560 0 1 {name=l136 lab=VDD}
T {slow pair, the outputs are released after the top plates} 860 2550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2560 0 0 {name=MG6B L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2530 0 1 {name=l137 lab=SAMPLE_OFF}
C {lab_pin.sym} 1180 2560 0 0 {name=l138 lab=PH_SAMPLE}
C {lab_pin.sym} 1220 2590 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1220 2560 0 1 {name=l140 lab=VSS}
T {as MG6A} 1260 2550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2720 0 0 {name=MG7A L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2690 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} -20 2720 0 0 {name=l142 lab=SAMPLE_OFF}
C {lab_pin.sym} 20 2750 0 1 {name=l143 lab=SAMPLE_ON}
C {lab_pin.sym} 20 2720 0 1 {name=l144 lab=VDD}
T {as MG6A} 60 2710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2720 0 0 {name=MG7B L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2690 0 1 {name=l145 lab=SAMPLE_ON}
C {lab_pin.sym} 380 2720 0 0 {name=l146 lab=SAMPLE_OFF}
C {lab_pin.sym} 420 2750 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 420 2720 0 1 {name=l148 lab=VSS}
T {as MG1C} 460 2710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 2720 0 0 {name=MG8A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 2690 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 780 2720 0 0 {name=l150 lab=SAMPLE_ON}
C {lab_pin.sym} 820 2750 0 1 {name=l151 lab=G8}
C {lab_pin.sym} 820 2720 0 1 {name=l152 lab=VDD}
T {outputs shorted in sample or by SHORT} 860 2710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 2720 0 0 {name=MG8B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 2690 0 1 {name=l153 lab=G8}
C {lab_pin.sym} 1180 2720 0 0 {name=l154 lab=SHORT}
C {lab_pin.sym} 1220 2750 0 1 {name=l155 lab=SHORT_OFF}
C {lab_pin.sym} 1220 2720 0 1 {name=l156 lab=VDD}
T {as MG8A} 1260 2710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MG8C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l157 lab=SHORT_OFF}
C {lab_pin.sym} -20 2880 0 0 {name=l158 lab=SAMPLE_ON}
C {lab_pin.sym} 20 2910 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 20 2880 0 1 {name=l160 lab=VSS}
T {as MG1C} 60 2870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2880 0 0 {name=MG8D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2850 0 1 {name=l161 lab=SHORT_OFF}
C {lab_pin.sym} 380 2880 0 0 {name=l162 lab=SHORT}
C {lab_pin.sym} 420 2910 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 420 2880 0 1 {name=l164 lab=VSS}
T {as MG1C} 460 2870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 2880 0 0 {name=MG9A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 2850 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 780 2880 0 0 {name=l166 lab=SHORT_OFF}
C {lab_pin.sym} 820 2910 0 1 {name=l167 lab=SHORT_ON}
C {lab_pin.sym} 820 2880 0 1 {name=l168 lab=VDD}
T {as MG8A} 860 2870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2880 0 0 {name=MG9B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2850 0 1 {name=l169 lab=SHORT_ON}
C {lab_pin.sym} 1180 2880 0 0 {name=l170 lab=SHORT_OFF}
C {lab_pin.sym} 1220 2910 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1220 2880 0 1 {name=l172 lab=VSS}
T {as MG1C} 1260 2870 0 0 0.15 0.15 {}
