* lag: one pixel through steps of light, a dark frame and two lit ones after a long dark, then two dark frames
.include $ROOT/benches/stim/lag.spice

* The drivers in the stimulus are sky130_fd_sc_hd__inv_1 on VDRV, so the
* command bench that runs this deck must list that cell with the blocks.

* Every destination line is tied to its own polarity, as in pixel_pair. Only
* the pixel's own positive line and the dump line move; the other steering
* gates are held at VSS.
xpix VDD 0 PD VDI DUMP SDUMP
+ 0 0 0 0 SP4 0 0 0 0 0 0 0 0 0 0 0 0 0
+ CP CP CP CP CP CP CP CP
+ CN CN CN CN CN CN CN CN
+ CP CN RSTR RSTC SEL COLP COLN pixel

* COLUMN LOAD
* As in pixel_pair: a 2 uA sink behind a column-select switch on each line,
* the junctions of 61 more row-select switches, and 2.56 mm of wire.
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
xpd 0 PD sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4

* The tail after the light goes off is the DI device's subthreshold current
* into the photodiode's own 5 fF, which falls to picoamperes. The default
* gmin of 1 pS across each junction of that node would add about 1 pA of
* false dark current and cut the tail short. The figures are differences of
* tens of microvolts, which the default reltol of 1e-3 moves by 0.04% of
* full scale; at 1e-5 they hold to 0.001%.
.option gmin=1e-15 reltol=1e-5

.control
* The run starts from the operating point in the dark, which stands for a
* long dark, and the first gap begins 1 us later.
save COLP COLN CP PD
tran 20n $&t_stop 0 0.2u
let column = v(COLP) - v(COLN)

* READ AT THE FOLLOWERS
meas tran sig_d0 find column at=$&t_sig_d0
meas tran rst_d0 find column at=$&t_rst_d0
meas tran sig_l1 find column at=$&t_sig_l1
meas tran rst_l1 find column at=$&t_rst_l1
meas tran sig_l2 find column at=$&t_sig_l2
meas tran rst_l2 find column at=$&t_rst_l2
meas tran sig_d1 find column at=$&t_sig_d1
meas tran rst_d1 find column at=$&t_rst_d1
meas tran sig_d2 find column at=$&t_sig_d2
meas tran rst_d2 find column at=$&t_rst_d2
let d0 = rst_d0 - sig_d0
let l1 = rst_l1 - sig_l1
let l2 = rst_l2 - sig_l2
let d1 = rst_d1 - sig_d1
let d2 = rst_d2 - sig_d2
let full = l2 - d2
let fall = 100 * (d1 - d2) / full
let rise = 100 * (l1 - l2) / full
let second = 100 * (d2 - d0) / full
echo "lag_full_v = $&full"
echo "lag_fall_pct = $&fall"
echo "lag_rise_pct = $&rise"
echo "lag_fall_second_pct = $&second"

* The tail lasts more than one frame. The second dark frame still collects
* nearly as much excess over a dark frame after a long dark as the first
* one does over the second, which a lag of the last frame alone leaves out.

* HALVES OF THE FRAME, AT THE CAPACITOR
* Each half is referred to its own lit swing, so that an excess spread evenly
* over the slots reads the same in both halves. The late half ends after the
* change back to the dump, so that the two halves add up to the whole frame.
* The excess is not spread evenly. The photodiode's tail falls as 1/t, so
* each slot takes a little less than the one before. The changes of
* destination at either end of the run, made with node D at the level that
* the tail leaves, add a step of their own, mostly at the change back to the
* dump, so the late half reads more than the early one.
meas tran cp0_l2 find v(CP) at=$&t_cp0_l2
meas tran cp4_l2 find v(CP) at=$&t_cp4_l2
meas tran cp8_l2 find v(CP) at=$&t_cp8_l2
meas tran cp0_d1 find v(CP) at=$&t_cp0_d1
meas tran cp4_d1 find v(CP) at=$&t_cp4_d1
meas tran cp8_d1 find v(CP) at=$&t_cp8_d1
meas tran cp0_d2 find v(CP) at=$&t_cp0_d2
meas tran cp4_d2 find v(CP) at=$&t_cp4_d2
meas tran cp8_d2 find v(CP) at=$&t_cp8_d2
let early_full = (cp0_l2 - cp4_l2) - (cp0_d2 - cp4_d2)
let late_full = (cp4_l2 - cp8_l2) - (cp4_d2 - cp8_d2)
let early = 100 * ((cp0_d1 - cp4_d1) - (cp0_d2 - cp4_d2)) / early_full
let late = 100 * ((cp4_d1 - cp8_d1) - (cp4_d2 - cp8_d2)) / late_full
let whole = 100 * ((cp0_d1 - cp8_d1) - (cp0_d2 - cp8_d2)) / (early_full + late_full)
echo "lag_fall_early_pct = $&early"
echo "lag_fall_late_pct = $&late"
echo "lag_fall_cap_pct = $&whole"
.endc
.end
