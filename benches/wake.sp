* wake: bias, levels, readout and trim from EN, then a read at the wake limit and one 50 us later
.include $ROOT/benches/wake_front.spice
.include $ROOT/spice/trim_sar.spice

* TRIM CONTROLLER
xsar VDRV 0 CLK RST_N EN BIAS_OK CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL SHORT STROBE READY trim_sar_chip

* CONTROLS
* EN at 1 us. The first read starts at the wake limit, 20 us after EN, and the
* second 50 us later, each 1 us after the dark pixel leaves reset. The trim
* controller is then reset to its mid-scale code 16 for the untrimmed read.
* The clock stops at 20.5 us, after the trim, since every edge costs time steps.
vclk CLK_in 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
vclken CLKEN_in 0 pwl(0 {vdd} 20.5u {vdd} 20.501u 0)
xclk CLK_in CLKEN_in 0 0 VDRV VDRV CLK sky130_fd_sc_hd__and2_1
vrst RST_N_in 0 pwl(0 0 0.3u 0 0.301u {vdd} 75u {vdd} 75.001u 0)
xrst RST_N_in 0 0 VDRV VDRV RST_N sky130_fd_sc_hd__buf_2
ven EN_in 0 pwl(0 0 1u 0 1.001u {vdd})
xen EN_in 0 0 VDRV VDRV EN sky130_fd_sc_hd__buf_2
vstoff STOFF_in 0 0
xstoff STOFF_in 0 0 VDRV VDRV STOFF sky130_fd_sc_hd__buf_2
vsdump SDUMP_in 0 {vdd}
xsdump SDUMP_in 0 0 VDRV VDRV SDUMP sky130_fd_sc_hd__buf_2
vsel SEL_in 0 pwl(0 0 21u 0 21.001u {vdd} 23u {vdd} 23.001u 0
+ 71u 0 71.001u {vdd} 73u {vdd} 73.001u 0 78u 0 78.001u {vdd} 80u {vdd} 80.001u 0)
xsel SEL_in 0 0 VDRV VDRV SEL sky130_fd_sc_hd__buf_2
xcolsel SEL_in 0 0 VDRV VDRV COLSEL sky130_fd_sc_hd__buf_2
vpres PRES_in 0 pwl(0 {vdd} 20u {vdd} 20.001u 0 22.1u 0 22.101u {vdd} 22.5u {vdd} 22.501u 0 24u 0 24.001u {vdd} 70u {vdd} 70.001u 0
+ 72.1u 0 72.101u {vdd} 72.5u {vdd} 72.501u 0 74u 0 74.001u {vdd} 77u {vdd} 77.001u 0 79.1u 0 79.101u {vdd}
+ 79.5u {vdd} 79.501u 0)
xrstr PRES_in 0 0 VDRV VDRV RSTR sky130_fd_sc_hd__buf_2
xrstc PRES_in 0 0 VDRV VDRV RSTC sky130_fd_sc_hd__buf_2

* READOUT SEQUENCER
* PH_SAMPLE = (READY and IDLE) or SAMPLE: after READY the readout idles in its
* sampling state except in the second and third cycles of a read. SAMPLE alone
* serves the untrimmed read, with the controller in reset.
vidle IDLE_in 0 pwl(0 0 21.98u 0 21.981u {vdd} 24u {vdd} 24.001u 0 71.98u 0 71.981u {vdd} 74u {vdd} 74.001u 0)
xidle IDLE_in 0 0 VDRV VDRV IDLE_B sky130_fd_sc_hd__buf_2
vsample SAMPLE_in 0 pwl(0 0 78.02u 0 78.021u {vdd} 78.98u {vdd} 78.981u 0)
xsample SAMPLE_in 0 0 VDRV VDRV SAMPLE sky130_fd_sc_hd__buf_2
xseq READY IDLE SAMPLE 0 0 VDRV VDRV PH_SAMPLE sky130_fd_sc_hd__a21o_1
xidleinv IDLE_B 0 0 VDRV VDRV IDLE sky130_fd_sc_hd__inv_1
vpha PHA_in 0 pwl(0 0 22u 0 22.001u {vdd} 22.98u {vdd} 22.981u 0 72u 0 72.001u {vdd} 72.98u {vdd} 72.981u 0
+ 79u 0 79.001u {vdd} 79.98u {vdd} 79.981u 0)
xpha PHA_in 0 0 VDRV VDRV PH_AMP sky130_fd_sc_hd__buf_2

.control
save v(VOUTP) v(VOUTN) v(VCMI) v(VCMO) v(VDI) v(DUMP) v(VBNCOL) v(xota.VTOP) v(EN) v(READY)
+ v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4) v(VDRV) i(vib_ota) i(vib_dac) i(vib_lev)
tran 20n 80.5u 0 0.2u
let half = v(VDRV)[0] / 2
meas tran t_en when v(EN)=$&half rise=1
meas tran t_ready when v(READY)=$&half rise=1
meas tran trim0 find v(TRIM0) at=20.5u
meas tran trim1 find v(TRIM1) at=20.5u
meas tran trim2 find v(TRIM2) at=20.5u
meas tran trim3 find v(TRIM3) at=20.5u
meas tran trim4 find v(TRIM4) at=20.5u
let vdiff = v(VOUTP) - v(VOUTN)
meas tran vout_first find vdiff at=23.9u
meas tran vout_late find vdiff at=73.9u
meas tran vout_raw find vdiff at=80.4u
echo "logic_half = $&half"
set wr_singlescale
set wr_vecnames
let ib_ota = i(vib_ota)
let ib_dac = i(vib_dac)
let ib_lev = i(vib_lev)
linearize v(VCMI) v(VCMO) v(VDI) v(DUMP) v(VBNCOL) v(xota.VTOP) ib_ota ib_dac ib_lev
wrdata wake.dat v(VCMI) v(VCMO) v(VDI) v(DUMP) v(VBNCOL) v(xota.VTOP) ib_ota ib_dac ib_lev
.endc
.end
