* model pixel: one pixel with its column, lit at 0, 5 and 10 nA, steered as the kernels steer, read at its followers
.include $ROOT/spice/column.spice
.include $ROOT/spice/rows.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/stim/model_pixel.spice

* Every destination line is tied to its own polarity, so that by translation
* the pixel carries the wiring and the nine steering drains of one whole
* array node on each side.
xpix VDD 0 PD VDI DUMP SDUMP_T
+ SP0_T SP1_T SP2_T SP3_T SP4_T SP5_T SP6_T SP7_T SP8_T SN0_T SN1_T SN2_T SN3_T SN4_T SN5_T SN6_T SN7_T SN8_T
+ CP CP CP CP CP CP CP CP
+ CN CN CN CN CN CN CN CN
+ CP CN RSTR_T RSTC_T SEL_T COLP COLN pixel
xcol VDD 0 COLP COLN COLSEL VBNCOL BUSP BUSN column

* LINES ACROSS THE ARRAY
* Steering, reset and select lines reach the pixel through the array's wire
* and the other pixels' gates, as in the chain, so their edges are the chain's.
xchannel SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SN0
+ SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 SDUMP SP0_T
+ SP1_T SP2_T SP3_T SP4_T SP5_T SP6_T SP7_T SP8_T SN0_T SN1_T
+ SN2_T SN3_T SN4_T SN5_T SN6_T SN7_T SN8_T SDUMP_T 0 steer_channel
xlrr RSTR RSTR_T VDD 0 row_reset
xlrc RSTC RSTC_T VDD 0 row_reset
xlsel SEL SEL_T 0 row_select

* BIAS AND LEVELS
xbias VDD 0 EN BIAS_OK IB_OTA IB_DAC IB_LEV VBNCOL bias
xlevels VDD 0 EN IB_LEV VDI VCMI VCMO DUMP levels
xdota IB_OTA IB_OTA 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xddac IB_DAC IB_DAC 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
cvcmi VCMI 0 1p
cvcmo VCMO 0 1p
cbusp BUSP 0 1p
cbusn BUSN 0 1p
cwvdi VDI 0 400f
cwdump DUMP 0 400f

* SUPPLIES
vvdd VDD 0 {vdd}
vdrv VDRV 0 {vdd}
* n+ to p-well junction of 4.4 um2 and 8.4 um perimeter, 5 fF at 0.5 V
xpd 0 PD sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4

.control
save v(COLP) v(COLN)
tran 20n $&t_stop 0 0.2u
.endc
.end
