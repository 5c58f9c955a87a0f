* offset: the readout's output offset with its trim lines held at a given code, read as the wake bench's first read
.include $ROOT/benches/wake_front.spice

* The trim code is the caller's: lattice.model hands it over as code0 to
* code4 (LSB first), and the deck fails without them. The front end is the
* wake bench's, with the trim controller's outputs held: CAL, SHORT and
* STROBE low and the code on the DAC from the start, as after a trim.

* TRIM CODE
* on the trim controller's standard-cell outputs, as the DAC sees them
vcode0 CODE0_in 0 {vdd * code0}
xcode0 CODE0_in 0 0 VDRV VDRV TRIM0 sky130_fd_sc_hd__buf_2
vcode1 CODE1_in 0 {vdd * code1}
xcode1 CODE1_in 0 0 VDRV VDRV TRIM1 sky130_fd_sc_hd__buf_2
vcode2 CODE2_in 0 {vdd * code2}
xcode2 CODE2_in 0 0 VDRV VDRV TRIM2 sky130_fd_sc_hd__buf_2
vcode3 CODE3_in 0 {vdd * code3}
xcode3 CODE3_in 0 0 VDRV VDRV TRIM3 sky130_fd_sc_hd__buf_2
vcode4 CODE4_in 0 {vdd * code4}
xcode4 CODE4_in 0 0 VDRV VDRV TRIM4 sky130_fd_sc_hd__buf_2
vcal CAL_in 0 0
xcal CAL_in 0 0 VDRV VDRV CAL sky130_fd_sc_hd__buf_2
xshort CAL_in 0 0 VDRV VDRV SHORT sky130_fd_sc_hd__buf_2
xstrobe CAL_in 0 0 VDRV VDRV STROBE sky130_fd_sc_hd__buf_2

* CONTROLS
* EN at 1 us; the read starts 20 us later, 1 us after the dark pixel leaves
* reset, with the wake bench's first read's phases. The readout idles in its
* sampling state outside the read's second and third cycles.
ven EN_in 0 pwl(0 0 1u 0 1.001u {vdd})
xen EN_in 0 0 VDRV VDRV EN sky130_fd_sc_hd__buf_2
vstoff STOFF_in 0 0
xstoff STOFF_in 0 0 VDRV VDRV STOFF sky130_fd_sc_hd__buf_2
vsdump SDUMP_in 0 {vdd}
xsdump SDUMP_in 0 0 VDRV VDRV SDUMP sky130_fd_sc_hd__buf_2
vsel SEL_in 0 pwl(0 0 21u 0 21.001u {vdd} 23u {vdd} 23.001u 0)
xsel SEL_in 0 0 VDRV VDRV SEL sky130_fd_sc_hd__buf_2
xcolsel SEL_in 0 0 VDRV VDRV COLSEL sky130_fd_sc_hd__buf_2
vpres PRES_in 0 pwl(0 {vdd} 20u {vdd} 20.001u 0 22.1u 0 22.101u {vdd} 22.5u {vdd} 22.501u 0 24u 0 24.001u {vdd})
xrstr PRES_in 0 0 VDRV VDRV RSTR sky130_fd_sc_hd__buf_2
xrstc PRES_in 0 0 VDRV VDRV RSTC sky130_fd_sc_hd__buf_2
vsample SAMPLE_in 0 pwl(0 {vdd} 21.98u {vdd} 21.981u 0 24u 0 24.001u {vdd})
xsample SAMPLE_in 0 0 VDRV VDRV PH_SAMPLE sky130_fd_sc_hd__buf_2
vpha PHA_in 0 pwl(0 0 22u 0 22.001u {vdd} 22.98u {vdd} 22.981u 0)
xpha PHA_in 0 0 VDRV VDRV PH_AMP sky130_fd_sc_hd__buf_2

.control
save v(VOUTP) v(VOUTN) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4) v(VDRV)
tran 20n 24.5u 0 0.2u
meas tran trim0 find v(TRIM0) at=23.9u
meas tran trim1 find v(TRIM1) at=23.9u
meas tran trim2 find v(TRIM2) at=23.9u
meas tran trim3 find v(TRIM3) at=23.9u
meas tran trim4 find v(TRIM4) at=23.9u
meas tran vdrv find v(VDRV) at=23.9u
let vdiff = v(VOUTP) - v(VOUTN)
meas tran vout_offset find vdiff at=23.9u
.endc
.end
