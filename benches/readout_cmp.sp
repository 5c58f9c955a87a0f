readout_cmp: StrongARM decision time for 1 mV at the output common mode, and idle current

* SUPPLIES
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* INPUTS
* OTA outputs at 0.9 V, INP - INN steps +1 mV, -1 mV, +1 mV between strobes
vinp inp_src 0 pwl(0 0.9005 1.4u 0.9005 1.45u 0.8995 2.4u 0.8995 2.45u 0.9005)
vinn inn_src 0 pwl(0 0.8995 1.4u 0.8995 1.45u 0.9005 2.4u 0.9005 2.45u 0.8995)
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 1p
cinn inn 0 1p

* STROBE
vstr str_src 0 pulse(0 {vdd} 1u 1n 1n 500n 1u)
xbstr str_src 0 0 vdl vdl strobe sky130_fd_sc_hd__buf_2

* COMPARATOR
xcmp vdd 0 inp inn strobe cmp strongarm
ccmp cmp 0 5f

.control
tran 0.01n 3.9u
let half = v(vdd)[0] / 2
meas tran strobe_two when v(strobe)=$&half rise=1 td=1.9u
meas tran strobe_three when v(strobe)=$&half rise=1 td=2.9u
meas tran cmp_fall when v(cmp)=$&half fall=1 td=1.9u
meas tran cmp_rise when v(cmp)=$&half rise=1 td=2.9u
let t_fall = cmp_fall - strobe_two
let t_rise = cmp_rise - strobe_three
meas tran cmp_first find v(cmp) at=1.4u
meas tran idd_idle avg i(vdd) from=3.6u to=3.9u
let delay = 1e9 * t_fall
if t_rise > t_fall
  let delay = 1e9 * t_rise
end
let idle = -1e9 * idd_idle
let first = cmp_first / v(vdd)[0]
echo "cmp_delay_ns = $&delay"
echo "cmp_first_high = $&first"
echo "cmp_idle_na = $&idle"
.endc
.end
