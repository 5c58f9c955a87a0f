* Whole Lattice chain for the convolution and power-down benches

.include $ROOT/spice/top.spice
.include $ROOT/spice/trim_sar.spice

* KLU solves this chain about a tenth faster than the default sparse solver
.option klu

* SUPPLIES
* VDRV feeds the standard-cell drivers, so their current is not counted in VDD
vvdd VDD 0 {vdd}
vdrv VDRV 0 {vdd}

* FRONT END
xtop VDD 0 EN BIAS_OK
+ STEER_P0 STEER_P1 STEER_P2 STEER_P3 STEER_P4 STEER_P5 STEER_P6 STEER_P7 STEER_P8
+ STEER_N0 STEER_N1 STEER_N2 STEER_N3 STEER_N4 STEER_N5 STEER_N6 STEER_N7 STEER_N8 STEER_DUMP
+ RSTR0 RSTR1 RSTR2 RSTC0 RSTC1 RSTC2 SEL0 SEL1 SEL2 COLSEL0 COLSEL1 COLSEL2
+ PH_SAMPLE PH_AMP CAL SHORT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 STROBE CMP VOUTP VOUTN
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 lattice_top

* TRIM CONTROLLER
xsar VDRV 0 CLK RST_N EN BIAS_OK CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL SHORT STROBE READY trim_sar_chip
vrst RST_N_b 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
xrst RST_N_b 0 0 VDRV VDRV RST_N sky130_fd_sc_hd__inv_1

* READOUT SEQUENCER
xseq READY IDLE SAMPLE 0 0 VDRV VDRV PH_SAMPLE sky130_fd_sc_hd__a21o_1

* PHOTODIODES
* n+ to p-well junction of 4.4 um2 and 8.4 um perimeter, 5 fF at 0.5 V
xpd0 0 PD0 sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
xpd1 0 PD1 sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
xpd2 0 PD2 sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
xpd3 0 PD3 sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
xpd4 0 PD4 sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
xpd5 0 PD5 sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
xpd6 0 PD6 sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
xpd7 0 PD7 sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
xpd8 0 PD8 sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4

* NEXT STAGE
cloadp VOUTP 0 1p
cloadn VOUTN 0 1p
