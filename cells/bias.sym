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
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=BIAS_OK dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=IB_OTA dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=IB_DAC dir=out}
B 5 97.5 17.5 102.5 22.5 {name=IB_LEV dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VBNCOL dir=out}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
T {VDD} -75 -46 0 0 0.15 0.15 {}
T {VSS} -75 -26 0 0 0.15 0.15 {}
T {EN} -75 -6 0 0 0.15 0.15 {}
T {BIAS_OK} 75 -46 0 1 0.15 0.15 {}
T {IB_OTA} 75 -26 0 1 0.15 0.15 {}
T {IB_DAC} 75 -6 0 1 0.15 0.15 {}
T {IB_LEV} 75 14 0 1 0.15 0.15 {}
T {VBNCOL} 75 34 0 1 0.15 0.15 {}
T {@symname} -30 -90 0 0 0.2 0.2 {}
T {@name} -30 75 0 0 0.2 0.2 {}
