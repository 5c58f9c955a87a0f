* hold: a full-scale pixel held through the raster read of a 64x64 array and read last (4095)
.include $ROOT/spice/rows.spice
.include $ROOT/benches/stim/hold.spice

* The default gmin of 1 pS across every junction would discharge the pair by
* several percent of full scale over the hold, far above the kit's leakage.
.option gmin=1e-15

* HELD PIXEL
* Every destination line is tied to its own polarity, so that by translation
* the pixel carries the wiring and the nine steering drains of one whole
* array node on each side.
xpix VDD 0 PD VDI DUMP SDUMP
+ 0 0 0 0 SP4 0 0 0 0 0 0 0 0 0 0 0 0 0
+ CP_L CP_L CP_L CP_L CP_L CP_L CP_L CP_L
+ CN_L CN_L CN_L CN_L CN_L CN_L CN_L CN_L
+ CP_L CN_L RSTR_L_T RSTC_L_T SEL_L_T COLP COLN pixel

* LINES ACROSS THE ARRAY
* Each row and column line reaches the pixel at its far end, through the
* array's wire and the other pixels' gates, as in the chain.
xlrr RSTR_L RSTR_L_T VDD 0 row_reset
xlrc RSTC_L RSTC_L_T VDD 0 row_reset
xlsl SEL_L SEL_L_T 0 row_select
xlsx SEL_X SEL_X_T 0 row_select

* PIXELS READ BEFORE IT IN ITS COLUMN
* Their followers, dark at the reset level, behind the row-select switches
* that SEL_X turns on in each of their reads, drive the column lines there.
* Their reset decode is in the column line's load.
xfxp VDD VDD FXP 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xsxp FXP SEL_X_T COLP 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xfxn VDD VDD FXN 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xsxn FXN SEL_X_T COLN 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1

* COLUMN LOAD
* The column of spice/column.spice built from kit devices, as in pixel_pair:
* a 2 uA sink behind a column-select switch on each line, the junctions of 61
* more row-select switches, and 2.56 mm of wire.
xselp COLP COLSEL_L SINKP 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xsinkp SINKP VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xseln COLN COLSEL_L SINKN 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xsinkn SINKN VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xoffp COLP 0 COLP 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=0 pd=8.58 ps=0 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=61 m=61
xoffn COLN 0 COLN 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=0 pd=8.58 ps=0 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=61 m=61
cwp COLP 0 384f
cwn COLN 0 384f
cwcs COLSEL_L 0 50f

* SUPPLIES AND BIASES
vvdd VDD 0 {vdd}
vdrv VDRV 0 {vdd}
* the sink bias: about 1 uA from the supply into an NMOS diode, half the sink
rbn VDD VBN 1.2meg
xdbn VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
* DI gate and dump line as in pixel_pair, through 10 kohm into the array's
* wiring, the DI gate where the photodiode sits near 0.5 V
vvdi VDI_S 0 1.0
rvdi VDI_S VDI 10k
cwvdi VDI 0 400f
vdump DUMP_S 0 {vdd-0.125}
rdump DUMP_S DUMP 10k
cwdump DUMP 0 400f
* n+ to p-well junction of 4.4 um2 and 8.4 um perimeter, 5 fF at 0.5 V, lit
* at full scale
xpd 0 PD sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
ipd PD 0 10n

* The hold between reads is smooth, so the step may grow well past a read.
.control
tran 1u $&t_stop 0 20u
.endc
.end
