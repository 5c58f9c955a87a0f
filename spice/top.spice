* Lattice front end, 3x3 tested range: tile, columns, readout bus, readout, bias

.include tile.spice
.include column.spice
.include bus.spice

.subckt lattice_top VDD VSS EN BIAS_OK
+ STEER_P0 STEER_P1 STEER_P2 STEER_P3 STEER_P4 STEER_P5 STEER_P6 STEER_P7 STEER_P8
+ STEER_N0 STEER_N1 STEER_N2 STEER_N3 STEER_N4 STEER_N5 STEER_N6 STEER_N7 STEER_N8 STEER_DUMP
+ RSTR0 RSTR1 RSTR2 RSTC0 RSTC1 RSTC2 SEL0 SEL1 SEL2 COLSEL0 COLSEL1 COLSEL2
+ PH_SAMPLE PH_AMP CAL SHORT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 STROBE CMP VOUTP VOUTN
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8

* PIXELS
xtile VDD VSS VDI DUMP STEER_DUMP
+ STEER_P0 STEER_P1 STEER_P2 STEER_P3 STEER_P4 STEER_P5 STEER_P6 STEER_P7 STEER_P8
+ STEER_N0 STEER_N1 STEER_N2 STEER_N3 STEER_N4 STEER_N5 STEER_N6 STEER_N7 STEER_N8
+ RSTR0 RSTR1 RSTR2 RSTC0 RSTC1 RSTC2 SEL0 SEL1 SEL2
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

* ESTIMATED WIRE LOADS
* the array-wide lines: 64 rows of 2.56 mm at 0.15 fF/um, and 1 mm to the readout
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
* row, column and steering lines across the array: 2.56 mm at 0.15 fF/um
cwsp0 STEER_P0 VSS 400f
cwsp1 STEER_P1 VSS 400f
cwsp2 STEER_P2 VSS 400f
cwsp3 STEER_P3 VSS 400f
cwsp4 STEER_P4 VSS 400f
cwsp5 STEER_P5 VSS 400f
cwsp6 STEER_P6 VSS 400f
cwsp7 STEER_P7 VSS 400f
cwsp8 STEER_P8 VSS 400f
cwsn0 STEER_N0 VSS 400f
cwsn1 STEER_N1 VSS 400f
cwsn2 STEER_N2 VSS 400f
cwsn3 STEER_N3 VSS 400f
cwsn4 STEER_N4 VSS 400f
cwsn5 STEER_N5 VSS 400f
cwsn6 STEER_N6 VSS 400f
cwsn7 STEER_N7 VSS 400f
cwsn8 STEER_N8 VSS 400f
cwsd STEER_DUMP VSS 400f
cwrr0 RSTR0 VSS 400f
cwrr1 RSTR1 VSS 400f
cwrr2 RSTR2 VSS 400f
cwrc0 RSTC0 VSS 400f
cwrc1 RSTC1 VSS 400f
cwrc2 RSTC2 VSS 400f
cwsel0 SEL0 VSS 400f
cwsel1 SEL1 VSS 400f
cwsel2 SEL2 VSS 400f
* column selects and readout phases, local to the readout
cwcs0 COLSEL0 VSS 50f
cwcs1 COLSEL1 VSS 50f
cwcs2 COLSEL2 VSS 50f
cwphs PH_SAMPLE VSS 50f
cwpha PH_AMP VSS 50f
.ends lattice_top
