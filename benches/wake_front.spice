* The wake bench's front end: one dark pixel with its column, the bus, the
* readout with its trim DAC and comparator, bias and levels, with the loads of
* the rest of the array. The bench that includes it drives EN, the pixel's
* lines, the readout's phases and TRIM0 to TRIM4, CAL, SHORT and STROBE.
* Shared by benches/wake.sp and benches/model/offset.sp, so that the model's
* offset at a given code is read on the same circuit as the wake bench's.
.include $ROOT/spice/column.spice
.include $ROOT/spice/bus.spice

* FRONT END
xpix VDD 0 PD VDI DUMP SDUMP
+ STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF
+ DUMP DUMP DUMP DUMP DUMP DUMP DUMP DUMP
+ DUMP DUMP DUMP DUMP DUMP DUMP DUMP DUMP
+ CP CN RSTR RSTC SEL COLP COLN pixel
xcol VDD 0 COLP COLN COLSEL VBNCOL BUSP BUSN column
xbus VDD 0 BUSP BUSN readout_bus
xscamp VDD 0 BUSP BUSN INP INN VOUTP VOUTN VCMI VCMO PH_SAMPLE PH_AMP CAL SHORT scamp
xota VDD 0 INP INN VOUTP VOUTN VCMO IB_OTA_IN TRIMP TRIMN ota
xdac VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL IB_DAC_IN TRIMP TRIMN trimdac
xcmp VDD 0 VOUTP VOUTN STROBE CMP strongarm
xbias VDD 0 EN BIAS_OK IB_OTA IB_DAC IB_LEV VBNCOL bias
xlevels VDD 0 EN IB_LEV_IN VDI VCMI VCMO DUMP levels

* bias current probes
vib_ota IB_OTA IB_OTA_IN 0
vib_dac IB_DAC IB_DAC_IN 0
vib_lev IB_LEV IB_LEV_IN 0

* SUPPLIES AND LOADS
vvdd VDD 0 {vdd}
vdrv VDRV 0 {vdd}
xpd 0 PD sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
cloadp VOUTP 0 1p
cloadn VOUTN 0 1p
cwvdi VDI 0 400f
cwdump DUMP 0 400f
cwvbn VBNCOL 0 150f

* ARRAY LOADS
* The DI devices and photodiodes of the 4095 other pixels, dark, with node D on
* the dump, and the drain junctions of their dump devices.
xdia DUMP VDI PDA 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4095
xpda 0 PDA sky130_fd_pr__diode_pw2nd_05v5 area=18018 perim=34398
xjdump 0 DUMP sky130_fd_pr__diode_pw2nd_05v5 area=498.8 perim=5815
