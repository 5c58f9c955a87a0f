v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 940 {}
L 4 80 940 -80 940 {}
L 4 -80 940 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -5 0 0 0.12 0.12 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 15 0 0 0.12 0.12 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PD dir=inout}
L 4 -100 40 -80 40 {}
T {PD} -75 35 0 0 0.12 0.12 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDI dir=in}
L 4 -100 60 -80 60 {}
T {VDI} -75 55 0 0 0.12 0.12 {}
B 5 -102.5 77.5 -97.5 82.5 {name=DUMP dir=inout}
L 4 -100 80 -80 80 {}
T {DUMP} -75 75 0 0 0.12 0.12 {}
B 5 -102.5 97.5 -97.5 102.5 {name=SDUMP dir=in}
L 4 -100 100 -80 100 {}
T {SDUMP} -75 95 0 0 0.12 0.12 {}
B 5 -102.5 117.5 -97.5 122.5 {name=SP0 dir=in}
L 4 -100 120 -80 120 {}
T {SP0} -75 115 0 0 0.12 0.12 {}
B 5 -102.5 137.5 -97.5 142.5 {name=SP1 dir=in}
L 4 -100 140 -80 140 {}
T {SP1} -75 135 0 0 0.12 0.12 {}
B 5 -102.5 157.5 -97.5 162.5 {name=SP2 dir=in}
L 4 -100 160 -80 160 {}
T {SP2} -75 155 0 0 0.12 0.12 {}
B 5 -102.5 177.5 -97.5 182.5 {name=SP3 dir=in}
L 4 -100 180 -80 180 {}
T {SP3} -75 175 0 0 0.12 0.12 {}
B 5 -102.5 197.5 -97.5 202.5 {name=SP4 dir=in}
L 4 -100 200 -80 200 {}
T {SP4} -75 195 0 0 0.12 0.12 {}
B 5 -102.5 217.5 -97.5 222.5 {name=SP5 dir=in}
L 4 -100 220 -80 220 {}
T {SP5} -75 215 0 0 0.12 0.12 {}
B 5 -102.5 237.5 -97.5 242.5 {name=SP6 dir=in}
L 4 -100 240 -80 240 {}
T {SP6} -75 235 0 0 0.12 0.12 {}
B 5 -102.5 257.5 -97.5 262.5 {name=SP7 dir=in}
L 4 -100 260 -80 260 {}
T {SP7} -75 255 0 0 0.12 0.12 {}
B 5 -102.5 277.5 -97.5 282.5 {name=SP8 dir=in}
L 4 -100 280 -80 280 {}
T {SP8} -75 275 0 0 0.12 0.12 {}
B 5 -102.5 297.5 -97.5 302.5 {name=SN0 dir=in}
L 4 -100 300 -80 300 {}
T {SN0} -75 295 0 0 0.12 0.12 {}
B 5 -102.5 317.5 -97.5 322.5 {name=SN1 dir=in}
L 4 -100 320 -80 320 {}
T {SN1} -75 315 0 0 0.12 0.12 {}
B 5 -102.5 337.5 -97.5 342.5 {name=SN2 dir=in}
L 4 -100 340 -80 340 {}
T {SN2} -75 335 0 0 0.12 0.12 {}
B 5 -102.5 357.5 -97.5 362.5 {name=SN3 dir=in}
L 4 -100 360 -80 360 {}
T {SN3} -75 355 0 0 0.12 0.12 {}
B 5 -102.5 377.5 -97.5 382.5 {name=SN4 dir=in}
L 4 -100 380 -80 380 {}
T {SN4} -75 375 0 0 0.12 0.12 {}
B 5 -102.5 397.5 -97.5 402.5 {name=SN5 dir=in}
L 4 -100 400 -80 400 {}
T {SN5} -75 395 0 0 0.12 0.12 {}
B 5 -102.5 417.5 -97.5 422.5 {name=SN6 dir=in}
L 4 -100 420 -80 420 {}
T {SN6} -75 415 0 0 0.12 0.12 {}
B 5 -102.5 437.5 -97.5 442.5 {name=SN7 dir=in}
L 4 -100 440 -80 440 {}
T {SN7} -75 435 0 0 0.12 0.12 {}
B 5 -102.5 457.5 -97.5 462.5 {name=SN8 dir=in}
L 4 -100 460 -80 460 {}
T {SN8} -75 455 0 0 0.12 0.12 {}
B 5 -102.5 477.5 -97.5 482.5 {name=DP0 dir=inout}
L 4 -100 480 -80 480 {}
T {DP0} -75 475 0 0 0.12 0.12 {}
B 5 -102.5 497.5 -97.5 502.5 {name=DP1 dir=inout}
L 4 -100 500 -80 500 {}
T {DP1} -75 495 0 0 0.12 0.12 {}
B 5 -102.5 517.5 -97.5 522.5 {name=DP2 dir=inout}
L 4 -100 520 -80 520 {}
T {DP2} -75 515 0 0 0.12 0.12 {}
B 5 -102.5 537.5 -97.5 542.5 {name=DP3 dir=inout}
L 4 -100 540 -80 540 {}
T {DP3} -75 535 0 0 0.12 0.12 {}
B 5 -102.5 557.5 -97.5 562.5 {name=DP5 dir=inout}
L 4 -100 560 -80 560 {}
T {DP5} -75 555 0 0 0.12 0.12 {}
B 5 -102.5 577.5 -97.5 582.5 {name=DP6 dir=inout}
L 4 -100 580 -80 580 {}
T {DP6} -75 575 0 0 0.12 0.12 {}
B 5 -102.5 597.5 -97.5 602.5 {name=DP7 dir=inout}
L 4 -100 600 -80 600 {}
T {DP7} -75 595 0 0 0.12 0.12 {}
B 5 -102.5 617.5 -97.5 622.5 {name=DP8 dir=inout}
L 4 -100 620 -80 620 {}
T {DP8} -75 615 0 0 0.12 0.12 {}
B 5 -102.5 637.5 -97.5 642.5 {name=DN0 dir=inout}
L 4 -100 640 -80 640 {}
T {DN0} -75 635 0 0 0.12 0.12 {}
B 5 -102.5 657.5 -97.5 662.5 {name=DN1 dir=inout}
L 4 -100 660 -80 660 {}
T {DN1} -75 655 0 0 0.12 0.12 {}
B 5 -102.5 677.5 -97.5 682.5 {name=DN2 dir=inout}
L 4 -100 680 -80 680 {}
T {DN2} -75 675 0 0 0.12 0.12 {}
B 5 -102.5 697.5 -97.5 702.5 {name=DN3 dir=inout}
L 4 -100 700 -80 700 {}
T {DN3} -75 695 0 0 0.12 0.12 {}
B 5 -102.5 717.5 -97.5 722.5 {name=DN5 dir=inout}
L 4 -100 720 -80 720 {}
T {DN5} -75 715 0 0 0.12 0.12 {}
B 5 -102.5 737.5 -97.5 742.5 {name=DN6 dir=inout}
L 4 -100 740 -80 740 {}
T {DN6} -75 735 0 0 0.12 0.12 {}
B 5 -102.5 757.5 -97.5 762.5 {name=DN7 dir=inout}
L 4 -100 760 -80 760 {}
T {DN7} -75 755 0 0 0.12 0.12 {}
B 5 -102.5 777.5 -97.5 782.5 {name=DN8 dir=inout}
L 4 -100 780 -80 780 {}
T {DN8} -75 775 0 0 0.12 0.12 {}
B 5 -102.5 797.5 -97.5 802.5 {name=CP dir=inout}
L 4 -100 800 -80 800 {}
T {CP} -75 795 0 0 0.12 0.12 {}
B 5 -102.5 817.5 -97.5 822.5 {name=CN dir=inout}
L 4 -100 820 -80 820 {}
T {CN} -75 815 0 0 0.12 0.12 {}
B 5 -102.5 837.5 -97.5 842.5 {name=RSTR dir=in}
L 4 -100 840 -80 840 {}
T {RSTR} -75 835 0 0 0.12 0.12 {}
B 5 -102.5 857.5 -97.5 862.5 {name=RSTC dir=in}
L 4 -100 860 -80 860 {}
T {RSTC} -75 855 0 0 0.12 0.12 {}
B 5 -102.5 877.5 -97.5 882.5 {name=SEL dir=in}
L 4 -100 880 -80 880 {}
T {SEL} -75 875 0 0 0.12 0.12 {}
B 5 -102.5 897.5 -97.5 902.5 {name=COLP dir=inout}
L 4 -100 900 -80 900 {}
T {COLP} -75 895 0 0 0.12 0.12 {}
B 5 -102.5 917.5 -97.5 922.5 {name=COLN dir=inout}
L 4 -100 920 -80 920 {}
T {COLN} -75 915 0 0 0.12 0.12 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 945 0 0 0.2 0.2 {}
