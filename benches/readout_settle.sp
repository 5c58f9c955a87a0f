* readout_settle: settling of the readout through the amplifying phase, delta-reset sampling, after a read of the other sign

.param tamp = 1u
.param dsig = 0.2
.param prev = 1
.param tnext = {4.4u + tamp}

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
* A previous read from 0 to 3 us, whose output is prev * -2 * dsig, then the
* measured read from 3 us: signal levels from 2.4 us, reset levels 50 ns into
* its amplifying phase, next pixel in its hold cycle. In the measured read the
* positive bus rises by dsig and the negative one stays, so VOUTP - VOUTN ends
* near 2 * dsig.
vbusp busp_src 0 pwl(0 1.15 2.4u 1.15 2.42u {1.15 - dsig} 4.27u {1.15 - dsig} 4.29u 1.15
+ {tnext} 1.15 {tnext + 20n} 0.9)
rbusp busp_src busp 25k
cbusp busp 0 2p
vbusn busn_src 0 pwl(0 {1.15 - prev*dsig} 1.27u {1.15 - prev*dsig} 1.29u 1.15
+ {tnext} 1.15 {tnext + 20n} 1.0)
rbusn busn_src busn 25k
cbusn busn 0 2p

* CONTROLS
vsam sam_src 0 pwl(0 0 0.2u 0 0.201u {vdd} 1.2u {vdd} 1.201u 0 3.2u 0 3.201u {vdd} 4.2u {vdd} 4.201u 0)
vamp amp_src 0 pwl(0 0 1.22u 0 1.221u {vdd} 2.22u {vdd} 2.221u 0
+ 4.22u 0 4.221u {vdd} {4.22u + tamp} {vdd} {4.221u + tamp} 0)
xbsam sam_src 0 0 vdl vdl ph_sample sky130_fd_sc_hd__buf_2
xbamp amp_src 0 0 vdl vdl ph_amp sky130_fd_sc_hd__buf_2
xbcal 0 0 0 vdl vdl cal sky130_fd_sc_hd__buf_2
xbsht 0 0 0 vdl vdl short sky130_fd_sc_hd__buf_2
xbstr 0 0 0 vdl vdl strobe sky130_fd_sc_hd__buf_2
vhigh high 0 {vdd}
xbt0 0 0 0 vdl vdl trim0 sky130_fd_sc_hd__buf_2
xbt1 0 0 0 vdl vdl trim1 sky130_fd_sc_hd__buf_2
xbt2 0 0 0 vdl vdl trim2 sky130_fd_sc_hd__buf_2
xbt3 0 0 0 vdl vdl trim3 sky130_fd_sc_hd__buf_2
xbt4 high 0 0 vdl vdl trim4 sky130_fd_sc_hd__buf_2

* READOUT
xsc vdd 0 busp busn sump sumn outp outn vcmi vcmo ph_sample ph_amp cal short scamp
xota vdd 0 sump sumn outp outn vcmo ib trimp trimn ota
xdac vdd 0 trim0 trim1 trim2 trim3 trim4 cal ibdac trimp trimn trimdac
xcmp vdd 0 outp outn strobe cmp strongarm
cloadp outp 0 1p
cloadn outn 0 1p

.control
save outp outn sump sumn busp busn vdd#branch
tran 0.5n 6u 0 2n
let vd = v(outp) - v(outn)
meas tran vd_prev find vd at=2.9u
meas tran vd_end find vd at=5.218u
meas tran vd_hold find vd at=5.9u
meas tran idd_hold avg i(vdd) from=5.6u to=5.9u
meas tran sum_cm find v(sump) at=5.1u
meas tran vd_early find vd at=4.26u
meas tran vd_200 find vd at=4.5u
meas tran vd_500 find vd at=4.8u
set end_plot = $curplot

* SAME READ AFTER A READ OF ZERO
alterparam prev = 0
reset
tran 0.5n 6u 0 2n
let vd = v(outp) - v(outn)
meas tran vd_alone find vd at=5.218u
set alone_plot = $curplot

* REFERENCE WITH A LONG AMPLIFYING PHASE
alterparam tamp = 6u
reset
tran 0.5n 10.25u 0 2n
let vd = v(outp) - v(outn)
meas tran vd_ref find vd at=10.2u
let err = 1000 * abs({$alone_plot}.vd_alone - vd_ref)
let memory = 1000 * abs({$end_plot}.vd_end - {$alone_plot}.vd_alone)
let hold = 1000 * ({$end_plot}.vd_hold - {$end_plot}.vd_end)
echo "settle_err_mv = $&err"
echo "memory_mv = $&memory"
let vd_prev = {$end_plot}.vd_prev
echo "vout_prev_v = $&vd_prev"
let vd_end = {$end_plot}.vd_end
echo "vout_diff_v = $&vd_end"
echo "vout_ref_v = $&vd_ref"
let vd_alone = {$alone_plot}.vd_alone
echo "vout_alone_v = $&vd_alone"
echo "hold_step_mv = $&hold"
let idd = -1e6 * {$end_plot}.idd_hold
echo "idd_readout_ua = $&idd"
.endc
.end
