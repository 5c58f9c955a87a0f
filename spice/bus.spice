* Readout bus, loaded as the bus of a 64-column array

.subckt readout_bus VDD VSS BUSP BUSN
* 61 more columns: their transmission gates, held off with no channel current
xoffnp BUSP VSS BUSP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0 pd=2.58 ps=0 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=61 m=61
xoffpp BUSP VDD BUSP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0 pd=4.58 ps=0 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=61 m=61
xoffnn BUSN VSS BUSN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0 pd=2.58 ps=0 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=61 m=61
xoffpn BUSN VDD BUSN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0 pd=4.58 ps=0 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=61 m=61

* 64 columns of 40 um pitch plus 300 um to the readout
cwp BUSP VSS 430f
cwn BUSN VSS 430f
.ends readout_bus
