readout_cal: open-loop integration of a 0.25 mV residual in the calibration state

* SUPPLIES
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* BIAS
* bias sources IB_OTA and IB_DAC in the chain
iota vdl ib 2u
idac vdl ibdac 1u

* LEVELS
vcmi vcmi_src 0 0.4
rcmi vcmi_src vcmi 1k
vcmo vcmo_src 0 0.9
rcmo vcmo_src vcmo 1k

* BUSES
vbusp busp_src 0 1.0
rbusp busp_src busp 25k
cbusp busp 0 2p
vbusn busn_src 0 1.0
rbusn busn_src busn 25k
cbusn busn 0 2p

* CONTROLS
* Code 16 with CAL high balances the OTA, so the residual is the applied 0.25 mV alone.
* SHORT is released at 1 us and the comparator is strobed at 2 us.
vhigh high 0 {vdd}
vsht sht_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vstr str_src 0 pwl(0 0 2u 0 2.001u {vdd} 2.5u {vdd} 2.501u 0)
xbsam 0 0 0 vdl vdl ph_sample sky130_fd_sc_hd__buf_2
xbamp 0 0 0 vdl vdl ph_amp sky130_fd_sc_hd__buf_2
xbcal high 0 0 vdl vdl cal sky130_fd_sc_hd__buf_2
xbsht sht_src 0 0 vdl vdl short sky130_fd_sc_hd__buf_2
xbstr str_src 0 0 vdl vdl strobe sky130_fd_sc_hd__buf_2
xbt0 0 0 0 vdl vdl trim0 sky130_fd_sc_hd__buf_2
xbt1 0 0 0 vdl vdl trim1 sky130_fd_sc_hd__buf_2
xbt2 0 0 0 vdl vdl trim2 sky130_fd_sc_hd__buf_2
xbt3 0 0 0 vdl vdl trim3 sky130_fd_sc_hd__buf_2
xbt4 high 0 0 vdl vdl trim4 sky130_fd_sc_hd__buf_2

* READOUT
* The residual sits between the scamp's input node and the OTA gate.
xsc vdd 0 busp busn sump sumn outp outn vcmi vcmo ph_sample ph_amp cal short scamp
vres gatep sump dc 0.25m
xota vdd 0 gatep sumn outp outn vcmo ib trimp trimn ota
xdac vdd 0 trim0 trim1 trim2 trim3 trim4 cal ibdac trimp trimn trimdac
xcmp vdd 0 outp outn strobe cmp strongarm
cloadp outp 0 1p
cloadn outn 0 1p

.control
tran 0.05n 2.8u
let vd = v(outp) - v(outn)
meas tran vd_short find vd at=0.99u
meas tran vd_strobe find vd at=2u
meas tran cmp_after find v(cmp) at=2.7u
let swing = 1000 * (vd_strobe - vd_short)
let decision = cmp_after / v(vdd)[0]
echo "cal_swing_mv = $&swing"
echo "cal_cmp_high = $&decision"
.endc
.end
