* VDI from EN into 12 pF and 40 pF, then a 0.2 uA load step each way

* SUPPLIES AND ENABLE
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ven enin 0 pwl 0 0 1u 0 1.001u {vdd}
xdrv enin 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

* GENERATOR
* Each load gets its own bias and levels, so the two do not share a reference.
.subckt vdigen VDD VSS EN VDI
xbias VDD VSS EN ok ibota ibdac iblev vbncol bias
xota ibota ibota VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac ibdac ibdac VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1 VDD vbncol VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlev VDD VSS EN iblev VDI vcmi vcmo vdump levels
cvcmi vcmi VSS 1p
cvcmo vcmo VSS 0.5p
cvdump vdump VSS 2p
.ends
xsmall vdd 0 en vdis vdigen
xlarge vdd 0 en vdil vdigen

* LOADS
* Gate capacitance of the array's DI devices at both ends of its range, with the wire
cs vdis 0 12p
cl vdil 0 40p

* LOAD STEP
* 0.2 uA drawn from 20 us to 30 us, with 10 ns edges
iss vdis 0 pwl 0 0 20u 0 20.01u 0.2u 30u 0.2u 30.01u 0
isl vdil 0 pwl 0 0 20u 0 20.01u 0.2u 30u 0.2u 30.01u 0

.option method=gear
.control
save v(vdis) v(vdil)
tran 5n 40u 0 20n

* WAKE
* Settled is within 0.5 mV of the level at 19.5 to 19.9 us.
meas tran finals avg v(vdis) from=19.5u to=19.9u
meas tran finall avg v(vdil) from=19.5u to=19.9u
let wakes = (abs(v(vdis) - finals) gt 0.5m) and (time lt 19.9u)
let wakel = (abs(v(vdil) - finall) gt 0.5m) and (time lt 19.9u)
let settle_12p = (vecmax(time*wakes) - 1u)*1e6
let settle_40p = (vecmax(time*wakel) - 1u)*1e6
echo "vdi_settle_12p_us = $&settle_12p"
echo "vdi_settle_40p_us = $&settle_40p"
meas tran peaks max v(vdis) from=1u to=19.9u
meas tran peakl max v(vdil) from=1u to=19.9u
let over_12p = (peaks - finals)*1e3
let over_40p = (peakl - finall)*1e3
echo "vdi_overshoot_12p_mv = $&over_12p"
echo "vdi_overshoot_40p_mv = $&over_40p"

* LOAD STEP
* Output resistance from the settled drop, and how far each response passes its
* new level, in percent of the drop
meas tran drops avg v(vdis) from=29.5u to=29.9u
meas tran dropl avg v(vdil) from=29.5u to=29.9u
let rout_12p = (finals - drops)/0.2u/1e3
let rout_40p = (finall - dropl)/0.2u/1e3
echo "vdi_rout_12p_kohm = $&rout_12p"
echo "vdi_rout_40p_kohm = $&rout_40p"
meas tran mins min v(vdis) from=20u to=29.9u
meas tran minl min v(vdil) from=20u to=29.9u
meas tran backs max v(vdis) from=30u to=39.9u
meas tran backl max v(vdil) from=30u to=39.9u
meas tran ends avg v(vdis) from=39.5u to=39.9u
meas tran endl avg v(vdil) from=39.5u to=39.9u
let pass_down_12p = (drops - mins)/(finals - drops)*100
let pass_down_40p = (dropl - minl)/(finall - dropl)*100
let pass_up_12p = (backs - ends)/(finals - drops)*100
let pass_up_40p = (backl - endl)/(finall - dropl)*100
echo "vdi_step_pass_down_12p_pct = $&pass_down_12p"
echo "vdi_step_pass_down_40p_pct = $&pass_down_40p"
echo "vdi_step_pass_up_12p_pct = $&pass_up_12p"
echo "vdi_step_pass_up_40p_pct = $&pass_up_40p"
.endc
.end
