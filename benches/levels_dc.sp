* levels outputs and the photodiode node through pixel-like DI devices

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vsink vsink 0 {vdd}
vcap vcap 0 {vdd}

* BIAS CHAIN
xdrv vdrv 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
xbias vdd 0 en ok ibota ibdac iblev vbncol bias
xota ibota ibota 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1 vsink vbncol 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DEVICE UNDER TEST
vlevsupply vdd vddlev 0
xlev vddlev 0 en iblev vdi vcmi vcmo vdump levels
cvdi vdi 0 4p
cvcmi vcmi 0 1p
cvcmo vcmo 0 0.5p
cvdump vdump 0 2p

* PIXEL-LIKE DI DEVICES
* Each photodiode is a 5 fF kit junction with its photocurrent. The DI drain node D is held by a
* steering NMOS with its gate at VDD into a capacitor line at VDD, as in the pixel.
.subckt dipix VDD VDI VCAP PD
xdi d VDI PD 0 sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer VCAP VDD d 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjunction 0 PD sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
.ends
xpix0 vdd vdi vcap pd0 dipix
xpix1 vdd vdi vcap pd1 dipix
xpix3 vdd vdi vcap pd3 dipix
xpix10 vdd vdi vcap pd10 dipix
iph1 pd1 0 1n
iph3 pd3 0 3n
iph10 pd10 0 10n

.option method=gear
.control
save v(vdi) v(vcmi) v(vcmo) v(vdump) v(vdd) v(pd0) v(pd1) v(pd3) v(pd10) i(vlevsupply) v(xpix3.d)
tran 20n 40u 0 100n
meas tran vdi_v avg v(vdi) from=38u to=40u
meas tran pd_0na_v find v(pd0) at=40u
meas tran pd_1na_v avg v(pd1) from=38u to=40u
meas tran pd_3na_v avg v(pd3) from=38u to=40u
meas tran pd_10na_v avg v(pd10) from=38u to=40u
meas tran node_d_v avg v(xpix3.d) from=38u to=40u
meas tran vcmi_v avg v(vcmi) from=38u to=40u
meas tran vcmo_v avg v(vcmo) from=38u to=40u
meas tran vdump_v avg v(vdump) from=38u to=40u
let drop = (v(vdd) - v(vdump))*1e3
meas tran vdump_drop_mv avg drop from=38u to=40u
meas tran ilevels avg i(vlevsupply) from=38u to=40u
let ilevels_ua = ilevels*1e6
echo "idd_levels_ua = $&ilevels_ua"
.endc
.end
