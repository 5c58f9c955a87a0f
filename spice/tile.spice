* 3x3 pixel tile, pixels xp0 to xp8 in rows from north to south
.subckt tile VDD VSS VDI DUMP SDUMP SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8 RSTR0 RSTR1 RSTR2 RSTC0 RSTC1 RSTC2 SEL0 SEL1 SEL2 COLP0 COLN0 COLP1 COLN1 COLP2 COLN2 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8

xp0 VDD VSS PD0 VDI DUMP SDUMP SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8
+ DUMP DUMP DUMP DUMP CP1 DUMP CP3 CP4
+ DUMP DUMP DUMP DUMP CN1 DUMP CN3 CN4
+ CP0 CN0 RSTR0 RSTC0 SEL0 COLP0 COLN0 pixel
xp1 VDD VSS PD1 VDI DUMP SDUMP SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8
+ DUMP DUMP DUMP CP0 CP2 CP3 CP4 CP5
+ DUMP DUMP DUMP CN0 CN2 CN3 CN4 CN5
+ CP1 CN1 RSTR0 RSTC1 SEL0 COLP1 COLN1 pixel
xp2 VDD VSS PD2 VDI DUMP SDUMP SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8
+ DUMP DUMP DUMP CP1 DUMP CP4 CP5 DUMP
+ DUMP DUMP DUMP CN1 DUMP CN4 CN5 DUMP
+ CP2 CN2 RSTR0 RSTC2 SEL0 COLP2 COLN2 pixel
xp3 VDD VSS PD3 VDI DUMP SDUMP SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8
+ DUMP CP0 CP1 DUMP CP4 DUMP CP6 CP7
+ DUMP CN0 CN1 DUMP CN4 DUMP CN6 CN7
+ CP3 CN3 RSTR1 RSTC0 SEL1 COLP0 COLN0 pixel
xp4 VDD VSS PD4 VDI DUMP SDUMP SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8
+ CP0 CP1 CP2 CP3 CP5 CP6 CP7 CP8
+ CN0 CN1 CN2 CN3 CN5 CN6 CN7 CN8
+ CP4 CN4 RSTR1 RSTC1 SEL1 COLP1 COLN1 pixel
xp5 VDD VSS PD5 VDI DUMP SDUMP SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8
+ CP1 CP2 DUMP CP4 DUMP CP7 CP8 DUMP
+ CN1 CN2 DUMP CN4 DUMP CN7 CN8 DUMP
+ CP5 CN5 RSTR1 RSTC2 SEL1 COLP2 COLN2 pixel
xp6 VDD VSS PD6 VDI DUMP SDUMP SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8
+ DUMP CP3 CP4 DUMP CP7 DUMP DUMP DUMP
+ DUMP CN3 CN4 DUMP CN7 DUMP DUMP DUMP
+ CP6 CN6 RSTR2 RSTC0 SEL2 COLP0 COLN0 pixel
xp7 VDD VSS PD7 VDI DUMP SDUMP SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8
+ CP3 CP4 CP5 CP6 CP8 DUMP DUMP DUMP
+ CN3 CN4 CN5 CN6 CN8 DUMP DUMP DUMP
+ CP7 CN7 RSTR2 RSTC1 SEL2 COLP1 COLN1 pixel
xp8 VDD VSS PD8 VDI DUMP SDUMP SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SN8
+ CP4 CP5 DUMP CP7 DUMP DUMP DUMP DUMP
+ CN4 CN5 DUMP CN7 DUMP DUMP DUMP DUMP
+ CP8 CN8 RSTR2 RSTC2 SEL2 COLP2 COLN2 pixel
* The destination wiring between pixels runs through the abutted pixels, so
* it is in the extracted pixel and the tile adds no wire load of its own.
.ends tile
