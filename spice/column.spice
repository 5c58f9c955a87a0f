* Column lines of the test tile, loaded as the lines of a 64-row column

.subckt column VDD VSS COLP COLN COLSEL VBNCOL BUSP BUSN
xsrc VDD VSS COLP COLN COLSEL VBNCOL BUSP BUSN colsrc

* 61 more rows: the junctions of their row-select switches, held off with no channel current
xoffp COLP VSS COLP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=0 pd=8.58 ps=0 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=61 m=61
xoffn COLN VSS COLN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=0 pd=8.58 ps=0 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=61 m=61

* 64 rows of 40 um pitch, 2.56 mm of minimum metal at 0.15 fF/um
cwp COLP VSS 384f
cwn COLN VSS 384f
.ends column
