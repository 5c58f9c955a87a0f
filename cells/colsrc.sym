v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=COLP dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=COLN dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=COLSEL dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VBNCOL dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=BUSP dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=BUSN dir=inout}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
T {@symname} -30 -110 0 0 0.2 0.2 {}
T {@name} -30 80 0 0 0.2 0.2 {}
