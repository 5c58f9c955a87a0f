* Lattice front end, 3x3 tested range: tile, columns, readout bus, readout, bias

.include tile.spice
.include column.spice
.include bus.spice
.include rows.spice
.include channel.spice

.subckt lattice_top VDD VSS EN BIAS_OK
+ STEER_P0 STEER_P1 STEER_P2 STEER_P3 STEER_P4 STEER_P5 STEER_P6 STEER_P7 STEER_P8
+ STEER_N0 STEER_N1 STEER_N2 STEER_N3 STEER_N4 STEER_N5 STEER_N6 STEER_N7 STEER_N8 STEER_DUMP
+ RSTR0 RSTR1 RSTR2 RSTC0 RSTC1 RSTC2 SEL0 SEL1 SEL2 COLSEL0 COLSEL1 COLSEL2
+ PH_SAMPLE PH_AMP CAL SHORT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 STROBE CMP VOUTP VOUTN
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8

* PIXELS
xtile VDD VSS VDI DUMP STEER_DUMP_T
+ STEER_P0_T STEER_P1_T STEER_P2_T STEER_P3_T STEER_P4_T STEER_P5_T STEER_P6_T STEER_P7_T STEER_P8_T
+ STEER_N0_T STEER_N1_T STEER_N2_T STEER_N3_T STEER_N4_T STEER_N5_T STEER_N6_T STEER_N7_T STEER_N8_T
+ RSTR0_T RSTR1_T RSTR2_T RSTC0_T RSTC1_T RSTC2_T SEL0_T SEL1_T SEL2_T
+ COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 tile

* COLUMNS AND BUS
xcol0 VDD VSS COLP0 COLN0 COLSEL0 VBNCOL BUSP BUSN column
xcol1 VDD VSS COLP1 COLN1 COLSEL1 VBNCOL BUSP BUSN column
xcol2 VDD VSS COLP2 COLN2 COLSEL2 VBNCOL BUSP BUSN column
xbus VDD VSS BUSP BUSN readout_bus

* READOUT
xscamp VDD VSS BUSP BUSN INP INN VOUTP VOUTN VCMI VCMO PH_SAMPLE PH_AMP CAL SHORT scamp
xota VDD VSS INP INN VOUTP VOUTN VCMO IB_OTA TRIMP TRIMN ota
xdac VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL IB_DAC TRIMP TRIMN trimdac
xcmp VDD VSS VOUTP VOUTN STROBE CMP strongarm

* BIAS AND LEVELS
xbias VDD VSS EN BIAS_OK IB_OTA IB_DAC IB_LEV VBNCOL bias
xlevels VDD VSS EN IB_LEV VDI VCMI VCMO DUMP levels

* ROW AND COLUMN LINES
* driven at the near end, the tile at the far end of its row or column
xchannel STEER_P0 STEER_P1 STEER_P2 STEER_P3 STEER_P4 STEER_P5 STEER_P6 STEER_P7 STEER_P8 STEER_N0
+ STEER_N1 STEER_N2 STEER_N3 STEER_N4 STEER_N5 STEER_N6 STEER_N7 STEER_N8 STEER_DUMP STEER_P0_T
+ STEER_P1_T STEER_P2_T STEER_P3_T STEER_P4_T STEER_P5_T STEER_P6_T STEER_P7_T STEER_P8_T STEER_N0_T STEER_N1_T
+ STEER_N2_T STEER_N3_T STEER_N4_T STEER_N5_T STEER_N6_T STEER_N7_T STEER_N8_T STEER_DUMP_T VSS steer_channel
xlrr0 RSTR0 RSTR0_T VDD VSS row_reset
xlrr1 RSTR1 RSTR1_T VDD VSS row_reset
xlrr2 RSTR2 RSTR2_T VDD VSS row_reset
xlrc0 RSTC0 RSTC0_T VDD VSS row_reset
xlrc1 RSTC1 RSTC1_T VDD VSS row_reset
xlrc2 RSTC2 RSTC2_T VDD VSS row_reset
xlsel0 SEL0 SEL0_T VSS row_select
xlsel1 SEL1 SEL1_T VSS row_select
xlsel2 SEL2 SEL2_T VSS row_select

* ARRAY LOADS
* The DI devices and photodiodes of the 4087 other pixels, dark, with node D on
* the dump. They load VDI with their gates and the dump line with the charging
* of their photodiode nodes at wake.
xdia DUMP VDI PDA VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4087
xpda VSS PDA sky130_fd_pr__diode_pw2nd_05v5 area=17983 perim=34331
* drain junctions of the other pixels' dump devices
xjdump VSS DUMP sky130_fd_pr__diode_pw2nd_05v5 area=497.8 perim=5804

* ESTIMATED WIRE LOADS
* array-wide lines: 64 rows of 2.56 mm at 0.15 fF/um, and 1 mm to the readout
cwvdi VDI VSS 400f
cwdump DUMP VSS 400f
cwvbn VBNCOL VSS 150f
cwibo IB_OTA VSS 20f
cwibd IB_DAC VSS 20f
cwibl IB_LEV VSS 20f
cwvcmi VCMI VSS 50f
cwvcmo VCMO VSS 50f
cwtp TRIMP VSS 5f
cwtn TRIMN VSS 5f
* column selects and readout phases, local to the readout
cwcs0 COLSEL0 VSS 50f
cwcs1 COLSEL1 VSS 50f
cwcs2 COLSEL2 VSS 50f
cwphs PH_SAMPLE VSS 50f
cwpha PH_AMP VSS 50f
.ends lattice_top
