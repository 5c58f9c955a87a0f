* bias supply detector: BIAS_OK over a slow supply ramp up and down with EN held high

* SUPPLIES
* VDD rests at 1.2 V, ramps to 1.8 V over 300 us, rests, and ramps back down over 300 us
vdd vdd 0 pwl 0 1.2 10u 1.2 310u 1.8 330u 1.8 630u 1.2
vdrv vdrv 0 {vdd}
vsink vsink 0 {vdd}

* ENABLE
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
save v(vdd) v(ok) i(vprobe)
tran 100n 630u 0 200n

* TRIP POINTS
* BIAS_OK is compared with half of the present supply, since both move together.
let okhalf = v(ok) - 0.5*v(vdd)
meas tran t_ok_rise when okhalf=0 rise=1
meas tran t_ok_fall when okhalf=0 fall=1
meas tran vdd_ok_rise find v(vdd) at=t_ok_rise
meas tran vdd_ok_fall find v(vdd) at=t_ok_fall
echo "trip_rise_v = $&vdd_ok_rise"
echo "trip_fall_v = $&vdd_ok_fall"
let hysteresis = (vdd_ok_rise - vdd_ok_fall)*1000
echo "hysteresis_mv = $&hysteresis"

* CURRENT AT THE RISE
meas tran ifull avg i(vprobe) from=315u to=330u
meas tran i_ok_rise find i(vprobe) at=t_ok_rise
let okpct = i_ok_rise/ifull*100
echo "iref_at_ok_pct = $&okpct"
.endc
.end
