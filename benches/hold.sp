* hold: full-scale pixels held through the raster read of a 64x64 array, read last (4095) and first in the last row (4032)
.include $ROOT/spice/rows.spice
.include $ROOT/benches/stim/hold.spice

* The default gmin of 1 pS across every junction would discharge the pair by
* several percent of full scale over the hold, far above the kit's leakage.
.option gmin=1e-15

* HELD PIXELS
* Every destination line is tied to its own polarity, so that by translation
* each pixel carries the wiring and the nine steering drains of one whole
* array node on each side. Pixel L is read last, at row 63 and column 63.
* Pixel F is read first in the last row, at row 63 and column 0. Pixel S
* holds with its lines still, in column 0.
xpl VDD 0 PD_L VDI DUMP SDUMP
+ 0 0 0 0 SP4 0 0 0 0 0 0 0 0 0 0 0 0 0
+ CP_L CP_L CP_L CP_L CP_L CP_L CP_L CP_L
+ CN_L CN_L CN_L CN_L CN_L CN_L CN_L CN_L
+ CP_L CN_L RSTR_L_T RSTC_B_T SEL_L_T COLP_B COLN_B pixel
xpf VDD 0 PD_F VDI DUMP SDUMP
+ 0 0 0 0 SP4 0 0 0 0 0 0 0 0 0 0 0 0 0
+ CP_F CP_F CP_F CP_F CP_F CP_F CP_F CP_F
+ CN_F CN_F CN_F CN_F CN_F CN_F CN_F CN_F
+ CP_F CN_F RSTR_L_T RSTC_A_T SEL_L_T COLP_A COLN_A pixel
xps VDD 0 PD_S VDI DUMP SDUMP
+ 0 0 0 0 SP4 0 0 0 0 0 0 0 0 0 0 0 0 0
+ CP_S CP_S CP_S CP_S CP_S CP_S CP_S CP_S
+ CN_S CN_S CN_S CN_S CN_S CN_S CN_S CN_S
+ CP_S CN_S RSTR_S RSTC_S 0 COLP_A COLN_A pixel

* PIXELS READ BEFORE THEM
* One dark pixel in each held column stands for rows 0 to 62: its row lines
* move at every read of that column, it resets and drives the column line
* there, and it sees the other column's reads as a row-mate.
xxa VDD 0 PD_XA VDI DUMP SDUMP
+ 0 0 0 0 SP4 0 0 0 0 0 0 0 0 0 0 0 0 0
+ CP_XA CP_XA CP_XA CP_XA CP_XA CP_XA CP_XA CP_XA
+ CN_XA CN_XA CN_XA CN_XA CN_XA CN_XA CN_XA CN_XA
+ CP_XA CN_XA RSTR_X_T RSTC_A_T SEL_X_T COLP_A COLN_A pixel
xxb VDD 0 PD_XB VDI DUMP SDUMP
+ 0 0 0 0 SP4 0 0 0 0 0 0 0 0 0 0 0 0 0
+ CP_XB CP_XB CP_XB CP_XB CP_XB CP_XB CP_XB CP_XB
+ CN_XB CN_XB CN_XB CN_XB CN_XB CN_XB CN_XB CN_XB
+ CP_XB CN_XB RSTR_X_T RSTC_B_T SEL_X_T COLP_B COLN_B pixel

* LINES ACROSS THE ARRAY
* Each row and column line reaches its pixels at the far end, through the
* array's wire and the other pixels' gates, as in the chain.
xlrl RSTR_L RSTR_L_T VDD 0 row_reset
xlra RSTC_A RSTC_A_T VDD 0 row_reset
xlrb RSTC_B RSTC_B_T VDD 0 row_reset
xlrx RSTR_X RSTR_X_T VDD 0 row_reset
xlsl SEL_L SEL_L_T 0 row_select
xlsx SEL_X SEL_X_T 0 row_select

* COLUMN LOADS
* The column of spice/column.spice built from kit devices, as in pixel_pair:
* a 2 uA sink behind a column-select switch on each line, the junctions of 61
* more row-select switches, and 2.56 mm of wire.
.subckt column_load COL COLSEL VBN
xsel COL COLSEL SINK 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xsink SINK VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xoff COL 0 COL 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=0 pd=8.58 ps=0 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=61 m=61
cw COL 0 384f
.ends column_load
xcpa COLP_A COLSEL_A VBN column_load
xcna COLN_A COLSEL_A VBN column_load
xcpb COLP_B COLSEL_B VBN column_load
xcnb COLN_B COLSEL_B VBN column_load
cwcsa COLSEL_A 0 50f
cwcsb COLSEL_B 0 50f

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

* PHOTODIODES
* n+ to p-well junction of 4.4 um2 and 8.4 um perimeter, 5 fF at 0.5 V; the
* held pixels lit at full scale, the others dark
xpdl 0 PD_L sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
xpdf 0 PD_F sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
xpds 0 PD_S sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
xpdxa 0 PD_XA sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
xpdxb 0 PD_XB sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
ipdl PD_L 0 10n
ipdf PD_F 0 10n
ipds PD_S 0 10n

* The hold between reads is smooth, so the step may grow well past a read.
.control
tran 1u $&t_stop 0 20u
.endc
.end
