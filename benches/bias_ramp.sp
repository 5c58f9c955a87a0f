* bias start-up with EN held high during a slow supply ramp

* SUPPLIES
* VDD rests at 0 V for 5 us, then ramps to its corner value over 100 us
vdd vdd 0 pwl 0 0 5u 0 105u {vdd}
vdrv vdrv 0 {vdd}
vsink vsink 0 {vdd}

* ENABLE
* EN comes from a buffer on the bench supply, so it is high from the start
xdrv vdrv 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xbias vdd 0 en ok ibota ibdac iblev vbncol bias
xlev vdd 0 en iblev vdi vcmi vcmo vdump levels

* CONSUMERS
vprobe ibota ibota_load 0
xota ibota_load ibota_load 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1 vsink vbncol 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xok ok 0 0 vdd vdd okbuf sky130_fd_sc_hd__buf_2
cvdi vdi 0 4p
cvcmi vcmi 0 1p
cvcmo vcmo 0 0.5p
cvdump vdump 0 2p

.option method=gear
.control
save i(vprobe) v(ok) v(vdd)
tran 20n 125u 0 50n

* SETTLING FROM THE END OF THE RAMP
* A current already within 2% when the ramp ends counts as zero.
meas tran ifinal avg i(vprobe) from=123u to=125u
let iout = i(vprobe)
let bad = abs(iout/ifinal - 1) gt 0.02
let tbad = vecmax(time*bad)
let settle = (tbad - 105u)*1e6
if settle < 0
  let settle = 0
end
echo "settle_us = $&settle"
let ifinal_ua = ifinal*1e6
echo "ib_ota_ua = $&ifinal_ua"

* BIAS_OK
* BIAS_OK may rise before the ramp ends, so its supply and current at that moment are printed too.
meas tran tok when v(ok)=0.9 rise=last
let okdelay = (tok - 105u)*1e6
echo "bias_ok_us = $&okdelay"
meas tran vddok find v(vdd) at=tok
echo "bias_ok_vdd_v = $&vddok"
meas tran iok find i(vprobe) at=tok
let okpct = iok/ifinal*100
echo "iref_at_ok_pct = $&okpct"
.endc
.end
