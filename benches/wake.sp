* wake: bias, levels, readout and trim from EN, with one column and a dark pixel
.include $ROOT/spice/column.spice
.include $ROOT/spice/bus.spice
.include $ROOT/spice/trim_sar.spice

* FRONT END
xpix VDD 0 PD VDI DUMP SDUMP
+ STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF STOFF
+ DUMP DUMP DUMP DUMP DUMP DUMP DUMP DUMP
+ DUMP DUMP DUMP DUMP DUMP DUMP DUMP DUMP
+ CP CN RSTR RSTC SEL COLP COLN pixel
xcol VDD 0 COLP COLN COLSEL VBNCOL BUSP BUSN column
xbus VDD 0 BUSP BUSN readout_bus
xscamp VDD 0 BUSP BUSN INP INN VOUTP VOUTN VCMI VCMO PH_SAMPLE PH_AMP CAL SHORT scamp
xota VDD 0 INP INN VOUTP VOUTN VCMO IB_OTA TRIMP TRIMN ota
xdac VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL IB_DAC TRIMP TRIMN trimdac
xcmp VDD 0 VOUTP VOUTN STROBE CMP strongarm
xbias VDD 0 EN BIAS_OK IB_OTA IB_DAC IB_LEV VBNCOL bias
xlevels VDD 0 IB_LEV VDI VCMI VCMO DUMP levels
xsar VDRV 0 CLK RST_N EN BIAS_OK CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL SHORT STROBE READY trim_sar_chip

* SUPPLIES AND LOADS
vvdd VDD 0 {vdd}
vdrv VDRV 0 {vdd}
xpd 0 PD sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
cloadp VOUTP 0 1p
cloadn VOUTN 0 1p
cwvdi VDI 0 400f
cwdump DUMP 0 400f
cwvbn VBNCOL 0 150f

* CONTROLS
* EN at 1 us. The calibrated dark read runs from 21 us, then the trim
* controller is reset to its mid-scale code and the dark pixel is read again.
vclk CLK_in 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
xclk CLK_in 0 0 VDRV VDRV CLK sky130_fd_sc_hd__buf_2
vrst RST_N_in 0 pwl(0 0 0.3u 0 0.301u {vdd} 25u {vdd} 25.001u 0)
xrst RST_N_in 0 0 VDRV VDRV RST_N sky130_fd_sc_hd__buf_2
ven EN_in 0 pwl(0 0 1u 0 1.001u {vdd})
xen EN_in 0 0 VDRV VDRV EN sky130_fd_sc_hd__buf_2
vstoff STOFF_in 0 0
xstoff STOFF_in 0 0 VDRV VDRV STOFF sky130_fd_sc_hd__buf_2
vsdump SDUMP_in 0 {vdd}
xsdump SDUMP_in 0 0 VDRV VDRV SDUMP sky130_fd_sc_hd__buf_2
vsel SEL_in 0 pwl(0 0 21u 0 21.001u {vdd} 23u {vdd} 23.001u 0 26u 0 26.001u {vdd} 28u {vdd} 28.001u 0)
xsel SEL_in 0 0 VDRV VDRV SEL sky130_fd_sc_hd__buf_2
xcolsel SEL_in 0 0 VDRV VDRV COLSEL sky130_fd_sc_hd__buf_2
vphs PHS_in 0 pwl(0 0 21.02u 0 21.021u {vdd} 21.98u {vdd} 21.981u 0 26.02u 0 26.021u {vdd} 26.98u {vdd} 26.981u 0)
xphs PHS_in 0 0 VDRV VDRV PH_SAMPLE sky130_fd_sc_hd__buf_2
vpha PHA_in 0 pwl(0 0 22u 0 22.001u {vdd} 22.98u {vdd} 22.981u 0 27u 0 27.001u {vdd} 27.98u {vdd} 27.981u 0)
xpha PHA_in 0 0 VDRV VDRV PH_AMP sky130_fd_sc_hd__buf_2
vpres PRES_in 0 pwl(0 0 20u 0 20.001u {vdd} 22.1u {vdd} 22.101u 0 22.5u 0 22.501u {vdd}
+ 27.1u {vdd} 27.101u 0 27.5u 0 27.501u {vdd})
xrstr PRES_in 0 0 VDRV VDRV RSTR sky130_fd_sc_hd__buf_2
xrstc PRES_in 0 0 VDRV VDRV RSTC sky130_fd_sc_hd__buf_2

.control
tran 20n 29.5u
let half = v(VDRV)[0] / 2
meas tran t_en when v(EN)=$&half rise=1
meas tran t_ready when v(READY)=$&half rise=1
meas tran trim0 find v(TRIM0) at=20.5u
meas tran trim1 find v(TRIM1) at=20.5u
meas tran trim2 find v(TRIM2) at=20.5u
meas tran trim3 find v(TRIM3) at=20.5u
meas tran trim4 find v(TRIM4) at=20.5u
let vdiff = v(VOUTP) - v(VOUTN)
meas tran vout_cal find vdiff at=23.9u
meas tran vout_raw find vdiff at=28.9u
echo "logic_half = $&half"
set wr_singlescale
set wr_vecnames
linearize v(VOUTP) v(VOUTN)
wrdata wake.dat v(VOUTP) v(VOUTN)
.endc
.end
