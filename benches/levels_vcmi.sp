* VCMI recovery after a 1 pF kick from the readout

* SUPPLIES AND BIAS CHAIN
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vsink vsink 0 {vdd}
xdrv vdrv 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
xbias vdd 0 en ok ibota ibdac iblev vbncol bias
xota ibota ibota 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1 vsink vbncol 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DEVICE UNDER TEST
xlev vdd 0 en iblev vdi vcmi vcmo vdump levels
cvdi vdi 0 4p
cvcmo vcmo 0 0.5p
cvdump vdump 0 2p

* KICK
* A 1 pF MIM capacitor is charged to 0.55 V, the highest input common mode of the amplifying
* phase, then thrown onto VCMI. The two phases do not overlap.
vpre pre 0 0.55
vph1 ph1in 0 pwl 0 0 9.9u 0 9.901u {vdd}
vph2 ph2in 0 pwl 0 0 10u 0 10.001u {vdd}
xph1 ph1in 0 0 vdrv vdrv ph1 sky130_fd_sc_hd__inv_2
xph2 ph2in 0 0 vdrv vdrv ph2 sky130_fd_sc_hd__buf_2
xs1 pre ph1 top 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 vcmi ph2 top 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick top 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

.option method=gear
.control
save v(vcmi) v(top)
tran 0.5n 12u 0 2n
meas tran vcmi_before avg v(vcmi) from=9.5u to=9.9u
meas tran vcmi_final avg v(vcmi) from=11.5u to=12u
meas tran vcmi_peak max v(vcmi) from=10u to=12u
let kick_mv = (vcmi_peak - vcmi_before)*1e3
echo "vcmi_kick_mv = $&kick_mv"
let err = (abs(v(vcmi) - vcmi_final) gt 1m) and (time gt 10u)
let recover = (vecmax(time*err) - 10u)*1e9
echo "vcmi_recover_ns = $&recover"
.endc
.end
