* dump-line regulator, load regulation, load steps and small-step ringing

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
xlev vdd 0 iblev vdi vcmi vcmo vdump levels
cvdi vdi 0 4p
cvcmi vcmi 0 1p
cvcmo vcmo 0 0.5p

* DUMP LINE
* The line capacitance is 2 pF in the first run and 0.1 pF in the second. The load is the summed
* photocurrent of the dumping pixels, stepped with 10 ns edges.
cline vdump 0 2p
iload vdump 0 pwl 0 0 10u 0 10.01u 90n 20u 90n 20.01u 41u 30u 41u 30.01u 90n
+ 40u 90n 40.01u 1.09u 50u 1.09u 50.01u 40u 60u 40u 60.01u 41u 70u 41u

.option method=gear
.control
save v(vdd) v(vdump)
tran 1n 70u 0 5n
let drop = (v(vdd) - v(vdump))*1e3

* LOAD REGULATION
meas tran drop_0_mv avg drop from=9u to=10u
meas tran drop_90n_mv avg drop from=19u to=20u
meas tran drop_41u_mv avg drop from=29u to=30u
let load_reg = drop_41u_mv - drop_90n_mv
echo "load_reg_mv = $&load_reg"

* LARGE STEPS, 2 PF
meas tran dip_up_mv max drop from=20u to=22u
meas tran dip_down_mv min drop from=30u to=32u
let err_up = (abs(drop - drop_41u_mv) gt 2) and (time gt 20u) and (time lt 29u)
let tup = (vecmax(time*err_up) - 20u)*1e9
echo "settle_up_ns = $&tup"

* SMALL STEPS, 2 PF
meas tran light_final avg drop from=49u to=50u
meas tran light_peak max drop from=40u to=42u
meas tran light_low min drop from=40.005u to=42u
let light_ring = (light_final - light_low)/(light_peak - light_final)*100
echo "ring_light_2p_pct = $&light_ring"
meas tran heavy_final avg drop from=69u to=70u
meas tran heavy_peak max drop from=60u to=62u
meas tran heavy_low min drop from=60.005u to=62u
let heavy_ring = (heavy_final - heavy_low)/(heavy_peak - heavy_final)*100
echo "ring_heavy_2p_pct = $&heavy_ring"

* SMALL STEPS, 0.1 PF
alter cline 0.1p
tran 1n 70u 0 5n
let drop2 = (v(vdd) - v(vdump))*1e3
meas tran dip_up_01p_mv max drop2 from=20u to=22u
meas tran light2_final avg drop2 from=49u to=50u
meas tran light2_peak max drop2 from=40u to=42u
meas tran light2_low min drop2 from=40.005u to=42u
let light2_ring = (light2_final - light2_low)/(light2_peak - light2_final)*100
echo "ring_light_01p_pct = $&light2_ring"
meas tran heavy2_final avg drop2 from=69u to=70u
meas tran heavy2_peak max drop2 from=60u to=62u
meas tran heavy2_low min drop2 from=60.005u to=62u
let heavy2_ring = (heavy2_final - heavy2_low)/(heavy2_peak - heavy2_final)*100
echo "ring_heavy_01p_pct = $&heavy2_ring"
.endc
.end
