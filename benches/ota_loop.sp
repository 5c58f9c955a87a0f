ota_loop: loop gains of the OTA in its amplifying-phase network at 0.55 V input common mode

* SUPPLIES
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* BIAS
* bias sources IB_OTA and IB_DAC in the chain
iota vdl ib 2u
idac vdl ibdac 1u

* LEVELS
* VCMI raised to the highest input common mode of the amplifying phase
vcmi vcmi_src 0 0.55
rcmi vcmi_src vcmi 1k
vcmo vcmo_src 0 0.9
rcmo vcmo_src vcmo 1k

* BUSES
* pixel follower and column switch, then the bus wiring of 64 columns
vbusp busp_src 0 1.0
rbusp busp_src busp 25k
cbusp busp 0 2p
vbusn busn_src 0 1.0
rbusn busn_src busn 25k
cbusn busn 0 2p

* CONTROLS
vhigh high 0 {vdd}
xbamp high 0 0 vdl vdl ph_amp sky130_fd_sc_hd__buf_2
xbsam 0 0 0 vdl vdl ph_sample sky130_fd_sc_hd__buf_2
xbcal 0 0 0 vdl vdl cal sky130_fd_sc_hd__buf_2
xbsht 0 0 0 vdl vdl short sky130_fd_sc_hd__buf_2
xbstr 0 0 0 vdl vdl strobe sky130_fd_sc_hd__buf_2
xbt0 0 0 0 vdl vdl trim0 sky130_fd_sc_hd__buf_2
xbt1 0 0 0 vdl vdl trim1 sky130_fd_sc_hd__buf_2
xbt2 0 0 0 vdl vdl trim2 sky130_fd_sc_hd__buf_2
xbt3 0 0 0 vdl vdl trim3 sky130_fd_sc_hd__buf_2
xbt4 high 0 0 vdl vdl trim4 sky130_fd_sc_hd__buf_2

* READOUT
xsc vdd 0 busp busn sump sumn outp outn vcmi vcmo ph_sample ph_amp cal short scamp
xota vdd 0 gatep gaten outp outn vcmo ib trimp trimn ota
xdac vdd 0 trim0 trim1 trim2 trim3 trim4 cal ibdac trimp trimn trimdac
xcmp vdd 0 outp outn strobe cmp strongarm
cloadp outp 0 1p
cloadn outn 0 1p

* The comparator's output latch is balanced at DC, so start it from a resolved state.
.nodeset v(cmp)=0

* OPERATING POINT
* The amplifying phase holds its operating point by the charge on Cf, which has no DC path.
* These 10 Gohm paths give the same point in DC and vanish above 100 Hz.
vshp outn shiftp dc 0.32
rdcp shiftp sump 10g
vshn outp shiftn dc 0.32
rdcn shiftn sumn 10g

* LOOP BREAKS
* Differential loop at the OTA gates, common-mode loop at the metal link inside the OTA
vbrp gatep sump dc 0 ac 0
vbrn gaten sumn dc 0 ac 0
ibrp 0 sump dc 0 ac 0
ibrn 0 sumn dc 0 ac 0
vbrc xota.vtop xota.cmy dc 0 ac 0
ibrc 0 xota.cmy dc 0 ac 0

.control
* SET THE GATES TO 0.55 V
let shift = 0.32
op
let shift = shift + (v(sump) + v(sumn)) / 2 - 0.55
alter vshp dc = $&shift
alter vshn dc = $&shift
op
let shift = shift + (v(sump) + v(sumn)) / 2 - 0.55
alter vshp dc = $&shift
alter vshn dc = $&shift
op
echo "vinp_cm_v = $&v(gatep)"
echo "vout_cm_v = $&v(outp)"

* DIFFERENTIAL, VOLTAGE THEN CURRENT INJECTION
alter vbrp acmag=0.5
alter vbrn acmag=0.5
alter vbrn acphase=180
ac dec 40 100 1g
set dm_plot = $curplot
let tv = -(v(sump) - v(sumn)) / (v(gatep) - v(gaten))
let aol = (v(outp) - v(outn)) / (v(gatep) - v(gaten))
alter vbrp acmag=0
alter vbrn acmag=0
alter ibrp acmag=0.5
alter ibrn acmag=0.5
alter ibrn acphase=180
ac dec 40 100 1g
let iy = i(vbrn) - i(vbrp)
let ti = (1 - iy) / iy
let tv = {$dm_plot}.tv
let aol = {$dm_plot}.aol
let t = (tv * ti - 1) / (tv + ti + 2)
let t_db = db(t)
let t_ph = 180 / pi * cph(t)
let a_db = db(aol)
set wr_singlescale
set wr_vecnames
wrdata loop_dm.dat t_db t_ph
meas ac ugf_dm when t_db=0 fall=1
meas ac ph_dm find t_ph at=ugf_dm
meas ac f_gbw when a_db=0 fall=1
meas ac dc_loop_db find t_db at=100
let pm = 180 + ph_dm
let gbw = f_gbw / 1e6
let ugf = ugf_dm / 1e6
echo "pm_deg = $&pm"
echo "gbw_mhz = $&gbw"
echo "ugf_mhz = $&ugf"
echo "loop_gain_db = $&dc_loop_db"

* COMMON MODE, VOLTAGE THEN CURRENT INJECTION
alter ibrp acmag=0
alter ibrn acmag=0
alter vbrc acmag=1
ac dec 40 100 1g
set cm_plot = $curplot
let tv = -v(xota.cmy) / v(xota.vtop)
alter vbrc acmag=0
alter ibrc acmag=1
ac dec 40 100 1g
let iy = -i(vbrc)
let ti = (1 - iy) / iy
let tv = {$cm_plot}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let t_db = db(t)
let t_ph = 180 / pi * cph(t)
wrdata loop_cm.dat t_db t_ph
meas ac ugf_cm when t_db=0 fall=1
meas ac ph_cm find t_ph at=ugf_cm
let pmc = 180 + ph_cm
let ugfc = ugf_cm / 1e6
echo "cmfb_pm_deg = $&pmc"
echo "cmfb_ugf_mhz = $&ugfc"
.endc
.end
