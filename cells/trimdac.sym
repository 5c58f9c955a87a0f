v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=in}
L 4 -100 -100 -80 -100 {}
T {VDD} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VSS dir=in}
L 4 -100 -80 -80 -80 {}
T {VSS} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=TRIM0 dir=in}
L 4 -100 -60 -80 -60 {}
T {TRIM0} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TRIM1 dir=in}
L 4 -100 -40 -80 -40 {}
T {TRIM1} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TRIM2 dir=in}
L 4 -100 -20 -80 -20 {}
T {TRIM2} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM3 dir=in}
L 4 -100 0 -80 0 {}
T {TRIM3} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM4 dir=in}
L 4 -100 20 -80 20 {}
T {TRIM4} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CAL dir=in}
L 4 -100 40 -80 40 {}
T {CAL} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IB dir=in}
L 4 -100 60 -80 60 {}
T {IB} -75 54 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=TRIMP dir=inout}
L 4 80 -100 100 -100 {}
T {TRIMP} 75 -106 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=TRIMN dir=inout}
L 4 80 -80 100 -80 {}
T {TRIMN} 75 -86 0 1 0.15 0.15 {}
T {@symname} -30 -140 0 0 0.2 0.2 {}
T {@name} -30 125 0 0 0.2 0.2 {}
