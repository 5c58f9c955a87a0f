v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VDD dir=in}
L 4 -100 -90 -80 -90 {}
T {VDD} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VSS dir=in}
L 4 -100 -70 -80 -70 {}
T {VSS} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INP dir=in}
L 4 -100 -50 -80 -50 {}
T {INP} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INN dir=in}
L 4 -100 -30 -80 -30 {}
T {INN} -75 -36 0 0 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=OUTP dir=out}
L 4 80 -90 100 -90 {}
T {OUTP} 75 -96 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=OUTN dir=out}
L 4 80 -70 100 -70 {}
T {OUTN} 75 -76 0 1 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VCMO dir=in}
L 4 -100 -10 -80 -10 {}
T {VCMO} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=IB dir=in}
L 4 -100 10 -80 10 {}
T {IB} -75 4 0 0 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=TRIMP dir=inout}
L 4 80 -50 100 -50 {}
T {TRIMP} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=TRIMN dir=inout}
L 4 80 -30 100 -30 {}
T {TRIMN} 75 -36 0 1 0.15 0.15 {}
T {@symname} -30 -130 0 0 0.2 0.2 {}
T {@name} -30 115 0 0 0.2 0.2 {}
