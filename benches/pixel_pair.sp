* pixel_pair: the lit pixel puts equal charge on CP and CN, read at its followers by delta-reset sampling
.include $ROOT/benches/stim/pixel_pair.spice

* Every destination line is tied to its own polarity, so that by translation
* the pixel carries the wiring and the nine steering drains of one whole
* array node on each side.
xpix VDD 0 PD VDI DUMP SDUMP
+ SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8
+ CP CP CP CP CP CP CP CP
+ CN CN CN CN CN CN CN CN
+ CP CN RSTR RSTC SEL COLP COLN pixel

* COLUMN LOAD
* The column of spice/column.spice built from kit devices, since the column
* source is not drawn: a 2 uA sink behind a column-select switch on each line,
* the junctions of 61 more row-select switches, and 2.56 mm of wire. The
* transmission gates onto the readout bus are left out.
xselp COLP COLSEL SINKP 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xsinkp SINKP VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xseln COLN COLSEL SINKN 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xsinkn SINKN VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xoffp COLP 0 COLP 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=0 pd=8.58 ps=0 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=61 m=61
xoffn COLN 0 COLN 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=0 pd=8.58 ps=0 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=61 m=61
cwp COLP 0 384f
cwn COLN 0 384f

* SUPPLIES AND BIASES
vvdd VDD 0 {vdd}
vdrv VDRV 0 {vdd}
* the sink bias: about 1 uA from the supply into an NMOS diode, half the sink
rbn VDD VBN 1.2meg
xdbn VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
* DI gate and dump line through 10 kohm into the array's wiring; the dump
* line at its regulated level, the DI gate where the photodiode sits near 0.5 V
vvdi VDI_S 0 1.0
rvdi VDI_S VDI 10k
cwvdi VDI 0 400f
vdump DUMP_S 0 {vdd-0.125}
rdump DUMP_S DUMP 10k
cwdump DUMP 0 400f
* n+ to p-well junction of 4.4 um2 and 8.4 um perimeter, 5 fF at 0.5 V
xpd 0 PD sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4

* Each frame reads (COLP at reset - COLP at signal) - (the same for COLN),
* the difference of the two discharges at the followers. Full scale is that
* differential on the first frame, which puts the full-scale charge on CP
* alone; lattice/pixel_pair.py refers the balance frames to it.
.control
tran 20n $&t_stop 0 0.2u
.endc
.end
