v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VDD dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VSS dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=EN dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=IB dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=VDI dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=VCMI dir=out}
B 5 97.5 7.5 102.5 12.5 {name=VCMO dir=out}
B 5 97.5 27.5 102.5 32.5 {name=VDUMP dir=out}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
T {VDD} -75 -36 0 0 0.15 0.15 {}
T {VSS} -75 -16 0 0 0.15 0.15 {}
T {EN} -75 4 0 0 0.15 0.15 {}
T {IB} -75 24 0 0 0.15 0.15 {}
T {VDI} 75 -36 0 1 0.15 0.15 {}
T {VCMI} 75 -16 0 1 0.15 0.15 {}
T {VCMO} 75 4 0 1 0.15 0.15 {}
T {VDUMP} 75 24 0 1 0.15 0.15 {}
T {@symname} -30 -80 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
