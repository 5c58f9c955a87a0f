* bias start-up from EN, power-down, second wake, supply collapse and fast ramp

* SUPPLIES
* VDD collapses at 35 us and comes back in a 1 us ramp from 40 us
vdd vdd 0 pwl 0 {vdd} 35u {vdd} 35.1u 0 40u 0 41u {vdd}
vdrv vdrv 0 {vdd}
vsink vsink 0 {vdd}

* ENABLE
* EN rises at 1 us, falls at 16 us, rises again at 21 us
ven enin 0 pwl 0 0 1u 0 1.001u {vdd} 16u {vdd} 16.001u 0 21u 0 21.001u {vdd}
xdrv enin 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xbias vdd 0 en ok ibota ibdac iblev vbncol bias
vlevsupply vdd vddlev 0
xlev vddlev 0 en iblev vdi vcmi vcmo vdump levels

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
save i(vprobe) i(vdd) i(vlevsupply) v(ok) v(vbncol) v(en) v(vdd)
tran 5n 55u 0 20n

* START FROM EN
meas tran ifinal avg i(vprobe) from=14u to=15u
let iout = i(vprobe)
let window1 = (time gt 1u) and (time lt 15u)
let bad1 = (abs(iout/ifinal - 1) gt 0.02) and window1
let tbad1 = vecmax(time*bad1)
let settle = (tbad1 - 1u)*1e6
echo "settle_us = $&settle"
meas tran tok when v(ok)=0.9 rise=1
let okdelay = (tok - 1u)*1e6
echo "bias_ok_us = $&okdelay"
meas tran iok find i(vprobe) at=tok
let okpct = iok/ifinal*100
echo "iref_at_ok_pct = $&okpct"
let ifinal_ua = ifinal*1e6
echo "ib_ota_ua = $&ifinal_ua"
meas tran iddrun avg i(vdd) from=14u to=15u
meas tran idd_levels avg i(vlevsupply) from=14u to=15u
let idd_bias_ua = (-iddrun - idd_levels)*1e6
echo "idd_bias_ua = $&idd_bias_ua"
let idd_levels_ua = idd_levels*1e6
echo "idd_levels_ua = $&idd_levels_ua"

* POWER-DOWN
meas tran ioff avg i(vprobe) from=19u to=20u
let ioff_na = ioff*1e9
echo "ib_ota_off_na = $&ioff_na"
meas tran iddoff avg i(vdd) from=19u to=20u
meas tran iddoff_levels avg i(vlevsupply) from=19u to=20u
let idd_bias_off_na = (-iddoff - iddoff_levels)*1e9
echo "idd_bias_off_na = $&idd_bias_off_na"
let idd_levels_off_na = iddoff_levels*1e9
echo "idd_levels_off_na = $&idd_levels_off_na"
meas tran vbnoff avg v(vbncol) from=19u to=20u
let vbnoff_mv = vbnoff*1e3
echo "vbncol_off_mv = $&vbnoff_mv"
meas tran okoff max v(ok) from=17u to=20u
echo "bias_ok_off_v = $&okoff"

* SECOND WAKE
meas tran ifinal2 avg i(vprobe) from=33u to=34u
let window2 = (time gt 21u) and (time lt 34u)
let bad2 = (abs(iout/ifinal2 - 1) gt 0.02) and window2
let tbad2 = vecmax(time*bad2)
let settle2 = (tbad2 - 21u)*1e6
echo "settle_rewake_us = $&settle2"

* SUPPLY COLLAPSE AND FAST RAMP
meas tran okdrop min v(ok) from=35.5u to=40u
echo "bias_ok_collapse_v = $&okdrop"
meas tran ifinal3 avg i(vprobe) from=54u to=55u
let window3 = time gt 41u
let bad3 = (abs(iout/ifinal3 - 1) gt 0.02) and window3
let tbad3 = vecmax(time*bad3)
let settle3 = (tbad3 - 41u)*1e6
echo "settle_fast_ramp_us = $&settle3"
let ratio3 = ifinal3/ifinal*100
echo "fast_ramp_final_pct = $&ratio3"
meas tran tok3 when v(ok)=0.9 rise=1 from=41u
let okdelay3 = (tok3 - 41u)*1e6
echo "bias_ok_fast_ramp_us = $&okdelay3"
meas tran iok3 find i(vprobe) at=tok3
let okpct3 = iok3/ifinal3*100
echo "iref_at_ok_fast_ramp_pct = $&okpct3"
.endc
.end
