v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDD dir=in}
L 4 -100 -50 -80 -50 {}
T {VDD} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=in}
L 4 -100 -30 -80 -30 {}
T {VSS} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INP dir=in}
L 4 -100 -10 -80 -10 {}
T {INP} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=INN dir=in}
L 4 -100 10 -80 10 {}
T {INN} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=STROBE dir=in}
L 4 -100 30 -80 30 {}
T {STROBE} -75 24 0 0 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=CMP dir=out}
L 4 80 -50 100 -50 {}
T {CMP} 75 -56 0 1 0.15 0.15 {}
T {@symname} -30 -90 0 0 0.2 0.2 {}
T {@name} -30 75 0 0 0.2 0.2 {}
