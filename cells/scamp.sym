v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 80 -150 80 150 {}
L 4 80 150 -80 150 {}
L 4 -80 150 -80 -150 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=VDD dir=in}
L 4 -100 -130 -80 -130 {}
T {VDD} -75 -136 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=VSS dir=in}
L 4 -100 -110 -80 -110 {}
T {VSS} -75 -116 0 0 0.15 0.15 {}
B 5 97.5 -132.5 102.5 -127.5 {name=BUSP dir=inout}
L 4 80 -130 100 -130 {}
T {BUSP} 75 -136 0 1 0.15 0.15 {}
B 5 97.5 -112.5 102.5 -107.5 {name=BUSN dir=inout}
L 4 80 -110 100 -110 {}
T {BUSN} 75 -116 0 1 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=INP dir=inout}
L 4 -100 -90 -80 -90 {}
T {INP} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=INN dir=inout}
L 4 -100 -70 -80 -70 {}
T {INN} -75 -76 0 0 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=OUTP dir=inout}
L 4 80 -90 100 -90 {}
T {OUTP} 75 -96 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=OUTN dir=inout}
L 4 80 -70 100 -70 {}
T {OUTN} 75 -76 0 1 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VCMI dir=in}
L 4 -100 -50 -80 -50 {}
T {VCMI} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VCMO dir=in}
L 4 -100 -30 -80 -30 {}
T {VCMO} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=PH_SAMPLE dir=in}
L 4 -100 -10 -80 -10 {}
T {PH_SAMPLE} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=PH_AMP dir=in}
L 4 -100 10 -80 10 {}
T {PH_AMP} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=CAL dir=in}
L 4 -100 30 -80 30 {}
T {CAL} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=SHORT dir=in}
L 4 -100 50 -80 50 {}
T {SHORT} -75 44 0 0 0.15 0.15 {}
T {@symname} -30 -170 0 0 0.2 0.2 {}
T {@name} -30 155 0 0 0.2 0.2 {}
