* dump line under the array's step, every node D onto the dump line and off it at once

* SUPPLIES AND BIAS CHAIN
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vsink vsink 0 {vdd}
vcap cap 0 {vdd-0.125}
xdrv vdrv 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
xbias vdd 0 en ok ibota ibdac iblev vbncol bias
xota ibota ibota 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1 vsink vbncol 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DEVICE UNDER TEST
xlev vdd 0 en iblev vdi vcmi vcmo vdump levels
cvcmi vcmi 0 1p
cvcmo vcmo 0 0.5p
cwvdi vdi 0 400f
cwdump vdump 0 400f

* PIXELS
* N pixels lumped with m, at the pixel's own sizes: the DI, the dump device, the steering
* device that takes over from it, the 17 steering devices that stay off, and the photodiode.
* Every steering drain goes to a capacitor line held near VDD.
.subckt pixels VDD VSS VDI DUMP SDUMP STEER STOFF CAP D PD n=1
xdi D VDI PD VSS sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={n}
xdump DUMP SDUMP D VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n}
xsteer CAP STEER D VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={n}
xoff CAP STOFF D VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={17*n}
xpd VSS PD sky130_fd_pr__diode_pw2nd_05v5 area={4.4*n} perim={8.4*n}
.ends

* The array is 64 rows in parallel, each row in four segments of 16 pixels. The lit 3x3 tile
* sits at the far end of the rows, as in the chain benches.
xarray1 vdd 0 vdi vdump sdump1 sact1 stoff cap da1 pda1 pixels n=1024
xarray2 vdd 0 vdi vdump sdump2 sact2 stoff cap da2 pda2 pixels n=1024
xarray3 vdd 0 vdi vdump sdump3 sact3 stoff cap da3 pda3 pixels n=1024
xarray4 vdd 0 vdi vdump sdump4 sact4 stoff cap da4 pda4 pixels n=1015
xtile vdd 0 vdi vdump sdump4 sact4 stoff cap dt pdt pixels n=9

* LIGHT
* The tile is lit at 10 nA a pixel throughout, the rest of the array from 7 us.
iph1 pda1 0 pwl(0 0 7u 0 7.01u {1024*10n})
iph2 pda2 0 pwl(0 0 7u 0 7.01u {1024*10n})
iph3 pda3 0 pwl(0 0 7u 0 7.01u {1024*10n})
iph4 pda4 0 pwl(0 0 7u 0 7.01u {1015*10n})
ipht pdt 0 90n

* ROW DRIVERS AND LINES
* One row driver (inv_2) for each of the 64 rows. Every row line is 2.56 mm of metal 1 at 0.14 um
* (2.3 kohm, 0.4 pF), here 64 lines in parallel in four sections, loaded by the pixels' gates.
.subckt rowdrivers8 A Y VDRV
x1 A 0 0 VDRV VDRV Y sky130_fd_sc_hd__inv_2
x2 A 0 0 VDRV VDRV Y sky130_fd_sc_hd__inv_2
x3 A 0 0 VDRV VDRV Y sky130_fd_sc_hd__inv_2
x4 A 0 0 VDRV VDRV Y sky130_fd_sc_hd__inv_2
x5 A 0 0 VDRV VDRV Y sky130_fd_sc_hd__inv_2
x6 A 0 0 VDRV VDRV Y sky130_fd_sc_hd__inv_2
x7 A 0 0 VDRV VDRV Y sky130_fd_sc_hd__inv_2
x8 A 0 0 VDRV VDRV Y sky130_fd_sc_hd__inv_2
.ends
.subckt rowlines A S1 S2 S3 S4 VDRV
x1 A S0 VDRV rowdrivers8
x2 A S0 VDRV rowdrivers8
x3 A S0 VDRV rowdrivers8
x4 A S0 VDRV rowdrivers8
x5 A S0 VDRV rowdrivers8
x6 A S0 VDRV rowdrivers8
x7 A S0 VDRV rowdrivers8
x8 A S0 VDRV rowdrivers8
r1 S0 S1 8.93
c1 S1 0 6.4p
r2 S1 S2 8.93
c2 S2 0 6.4p
r3 S2 S3 8.93
c3 S3 0 6.4p
r4 S3 S4 8.93
c4 S4 0 6.4p
.ends
xdumpline sdump_in sdump1 sdump2 sdump3 sdump4 vdrv rowlines
xactline sact_in sact1 sact2 sact3 sact4 vdrv rowlines
vstoff stoff_in 0 0
xstoff stoff_in 0 0 vdrv vdrv stoff sky130_fd_sc_hd__buf_2

* STEPS
* Break before make as in the chain: the line that lets go falls 2 ns before the
* other rises, at the drivers' inputs. The tile goes onto the dump at 3 us and off
* at 6 us, the whole array onto it at 10 us and off at 14 us.
vsdump sdump_in 0 pwl(0 {vdd} 3.001u {vdd} 3.002u 0 5.999u 0 6.0u {vdd}
+ 10.001u {vdd} 10.002u 0 13.999u 0 14.0u {vdd})
vsact sact_in 0 pwl(0 0 2.999u 0 3.0u {vdd} 6.001u {vdd} 6.002u 0
+ 9.999u 0 10.0u {vdd} 14.001u {vdd} 14.002u 0)

* KLU and a 5 ns largest step keep the 128 row drivers affordable. Every edge is a breakpoint.
.option method=gear klu
.control
save v(vdd) v(vdump) v(dt) v(da1) v(da2) v(da3) v(da4)
tran 1n 17u 0 5n
let drop = (v(vdd) - v(vdump))*1e3

* HEADROOM OF THE DUMP LINE OVER NODE D
let head_t = (v(vdump) - v(dt))*1e3
let head_1 = (v(vdump) - v(da1))*1e3
let head_2 = (v(vdump) - v(da2))*1e3
let head_3 = (v(vdump) - v(da3))*1e3
let head_4 = (v(vdump) - v(da4))*1e3
meas tran head_tile_on min head_t from=2.95u to=6u
meas tran head_tile_off min head_t from=5.95u to=7u
meas tran head_t_on min head_t from=9.95u to=14u
meas tran head_t_off min head_t from=13.95u to=17u
meas tran head_1_on min head_1 from=9.95u to=14u
meas tran head_1_off min head_1 from=13.95u to=17u
meas tran head_2_on min head_2 from=9.95u to=14u
meas tran head_2_off min head_2 from=13.95u to=17u
meas tran head_3_on min head_3 from=9.95u to=14u
meas tran head_3_off min head_3 from=13.95u to=17u
meas tran head_4_on min head_4 from=9.95u to=14u
meas tran head_4_off min head_4 from=13.95u to=17u
compose heads values $&head_tile_on $&head_tile_off $&head_t_on $&head_t_off $&head_1_on $&head_1_off
+ $&head_2_on $&head_2_off $&head_3_on $&head_3_off $&head_4_on $&head_4_off
let headroom = vecmin(heads)
echo "headroom_mv = $&headroom"

* LEVEL AND LOAD REGULATION
meas tran vdump_drop_mv avg drop from=9.5u to=9.99u
meas tran drop_array_mv avg drop from=13.5u to=13.99u
let load_reg = drop_array_mv - vdump_drop_mv
echo "load_reg_mv = $&load_reg"

* ARRAY STEP ONTO THE DUMP
meas tran drop_peak_mv max drop from=9.99u to=12u
let dip = drop_peak_mv - vdump_drop_mv
echo "dip_array_mv = $&dip"
let err_on = (abs(drop - drop_array_mv) gt 2) and (time gt 10u) and (time lt 13.99u)
let settle_on = (vecmax(time*err_on) - 10u)*1e9
echo "settle_array_ns = $&settle_on"

* ARRAY STEP OFF THE DUMP
meas tran drop_low_mv min drop from=13.99u to=17u
let rise = drop_array_mv - drop_low_mv
echo "rise_array_mv = $&rise"
.endc
.end
