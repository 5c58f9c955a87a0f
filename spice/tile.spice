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

* ESTIMATED WIRE LOADS
* destination lines at 0.1 fF/um: 10 um to the own pair, 40 um to an edge
* neighbour, 57 um to a diagonal one, lumped on the capacitor they reach
cwp0 CP0 VSS 14.7f
cwn0 CN0 VSS 14.7f
cwp1 CP1 VSS 24.4f
cwn1 CN1 VSS 24.4f
cwp2 CP2 VSS 14.7f
cwn2 CN2 VSS 14.7f
cwp3 CP3 VSS 24.4f
cwn3 CN3 VSS 24.4f
cwp4 CP4 VSS 39.8f
cwn4 CN4 VSS 39.8f
cwp5 CP5 VSS 24.4f
cwn5 CN5 VSS 24.4f
cwp6 CP6 VSS 14.7f
cwn6 CN6 VSS 14.7f
cwp7 CP7 VSS 24.4f
cwn7 CN7 VSS 24.4f
cwp8 CP8 VSS 14.7f
cwn8 CN8 VSS 14.7f
* steering lines that leave the tile end on the dump line, 3 x 40 um of wire
cwdump DUMP VSS 12f
.ends tile
