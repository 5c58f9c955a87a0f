* bias start-up and trim with EN held high during a slow supply ramp, then a wake at the final supply
.include $ROOT/spice/column.spice
.include $ROOT/spice/bus.spice
.include $ROOT/spice/trim_sar.spice

* SUPPLIES
* VDD rests at 0 V for 5 us, then ramps to its corner value over 100 us
vdd VDD 0 pwl 0 0 5u 0 105u {vdd}
vdrv VDRV 0 {vdd}

* READOUT AND BIAS
* The trim controller's drivers are on VDD, since the logic on the chip runs from
* the same supply during the ramp.
xcol VDD 0 COLP COLN COLSEL VBNCOL BUSP BUSN column
xbus VDD 0 BUSP BUSN readout_bus
xscamp VDD 0 BUSP BUSN INP INN VOUTP VOUTN VCMI VCMO PH_SAMPLE PH_AMP CAL SHORT scamp
xota VDD 0 INP INN VOUTP VOUTN VCMO IB_OTA_LOAD TRIMP TRIMN ota
xdac VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL IB_DAC TRIMP TRIMN trimdac
xcmp VDD 0 VOUTP VOUTN STROBE CMP strongarm
xbias VDD 0 EN BIAS_OK IB_OTA IB_DAC IB_LEV VBNCOL bias
xlevels VDD 0 EN IB_LEV VDI VCMI VCMO DUMP levels
xsar VDD 0 CLK RST_N EN BIAS_OK CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL SHORT STROBE READY trim_sar_chip
vprobe IB_OTA IB_OTA_LOAD 0

* LOADS
cloadp VOUTP 0 1p
cloadn VOUTN 0 1p
cwvdi VDI 0 400f
cwdump DUMP 0 400f
cwvbn VBNCOL 0 150f

* CONTROLS
* EN is high from the start. It falls at 118 us, after the trim that follows the
* ramp, and rises again at 121 us for a wake at the final supply. The clock
* starts at 70 us, with VDD at 1.05 to 1.3 V, to save run time. Until then the
* controller sits in reset, since BIAS_OK stays low below 1.35 V.
vclk CLK_in 0 pulse(0 {vdd} 70u 1n 1n 499n 1u)
xclk CLK_in 0 0 VDRV VDRV CLK sky130_fd_sc_hd__buf_2
vrst RST_N_in 0 pwl(0 0 0.3u 0 0.301u {vdd})
xrst RST_N_in 0 0 VDRV VDRV RST_N sky130_fd_sc_hd__buf_2
ven EN_in 0 pwl(0 {vdd} 118u {vdd} 118.001u 0 121u 0 121.001u {vdd})
xen EN_in 0 0 VDRV VDRV EN sky130_fd_sc_hd__buf_2
vlow LOW_in 0 0
xsel LOW_in 0 0 VDRV VDRV COLSEL sky130_fd_sc_hd__buf_2
xphs LOW_in 0 0 VDRV VDRV PH_SAMPLE sky130_fd_sc_hd__buf_2
xpha LOW_in 0 0 VDRV VDRV PH_AMP sky130_fd_sc_hd__buf_2

* The other bias benches use gear because a current probe decays falsely under
* the trapezoidal rule. Here the settling is read from a node voltage, and
* trapezoidal with KLU takes a third less time.
.option klu
.control
save i(vprobe) v(xbias.rs) v(VDD) v(BIAS_OK) v(READY) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4)
* At a largest step of 100 ns Icarus reported a time reversal on one seed,
* which voids the run.
tran 100n 138u 0 50n

* SETTLING FROM THE END OF THE RAMP
* The reference current is read as the drop across R1 in the core. The OTA's
* bias line also carries kicks of a few nanoseconds from the trim's switching,
* so its settling is printed apart. A current already within 2% when the ramp
* ends counts as zero. The window closes before EN falls.
meas tran vr1_final avg v(xbias.rs) from=115u to=117.5u
let vr1 = v(xbias.rs)
let bad = (abs(vr1/vr1_final - 1) gt 0.02) and (time lt 117.5u)
let tbad = vecmax(time*bad)
let settle = (tbad - 105u)*1e6
if settle < 0
  let settle = 0
end
echo "settle_us = $&settle"
meas tran ifinal avg i(vprobe) from=115u to=117.5u
let iout = i(vprobe)
let bad_line = (abs(iout/ifinal - 1) gt 0.02) and (time lt 117.5u)
let tbad_line = vecmax(time*bad_line)
let settle_line = (tbad_line - 105u)*1e6
if settle_line < 0
  let settle_line = 0
end
echo "ib_ota_settle_us = $&settle_line"
let ifinal_ua = ifinal*1e6
echo "ib_ota_ua = $&ifinal_ua"

* BIAS_OK DURING THE RAMP
* BIAS_OK may rise before the ramp ends, so its supply and current at that moment are printed too.
* A logic high is taken above half of VDD and above 0.3 V, so that nothing
* counts while VDD is still near zero.
let halfvdd = 0.5*v(VDD)
let threshold = halfvdd + (0.3 - halfvdd)*(halfvdd lt 0.3)
let okhalf = v(BIAS_OK) - threshold
meas tran t_ok when okhalf=0 rise=1
let okdelay = (t_ok - 105u)*1e6
echo "bias_ok_us = $&okdelay"
meas tran vdd_at_ok find v(VDD) at=t_ok
echo "bias_ok_vdd_v = $&vdd_at_ok"
meas tran i_at_ok find i(vprobe) at=t_ok
let okpct = i_at_ok/ifinal*100
echo "iref_at_ok_pct = $&okpct"

* TRIM CODES
* Code A is the trim that follows BIAS_OK on the ramp, code B that of the wake at
* the final supply. Each is read just after its READY rises.
let readyhalf = v(READY) - threshold
meas tran t_ready_ramp when readyhalf=0 rise=1
meas tran t_ready_wake when readyhalf=0 rise=2
let t_read_ramp = t_ready_ramp + 0.1u
let t_read_wake = t_ready_wake + 0.1u
meas tran vdd_ready_ramp find v(VDD) at=$&t_read_ramp
echo "ramp_ready_vdd_v = $&vdd_ready_ramp"
meas tran ramp_bit0 find v(TRIM0) at=$&t_read_ramp
meas tran ramp_bit1 find v(TRIM1) at=$&t_read_ramp
meas tran ramp_bit2 find v(TRIM2) at=$&t_read_ramp
meas tran ramp_bit3 find v(TRIM3) at=$&t_read_ramp
meas tran ramp_bit4 find v(TRIM4) at=$&t_read_ramp
meas tran vdd_ready_wake find v(VDD) at=$&t_read_wake
meas tran wake_bit0 find v(TRIM0) at=$&t_read_wake
meas tran wake_bit1 find v(TRIM1) at=$&t_read_wake
meas tran wake_bit2 find v(TRIM2) at=$&t_read_wake
meas tran wake_bit3 find v(TRIM3) at=$&t_read_wake
meas tran wake_bit4 find v(TRIM4) at=$&t_read_wake
let half_ramp = vdd_ready_ramp/2
let half_wake = vdd_ready_wake/2
let ramp_code = (ramp_bit0 gt half_ramp) + 2*(ramp_bit1 gt half_ramp) + 4*(ramp_bit2 gt half_ramp) + 8*(ramp_bit3 gt half_ramp) + 16*(ramp_bit4 gt half_ramp)
let wake_code = (wake_bit0 gt half_wake) + 2*(wake_bit1 gt half_wake) + 4*(wake_bit2 gt half_wake) + 8*(wake_bit3 gt half_wake) + 16*(wake_bit4 gt half_wake)
let code_diff = abs(ramp_code - wake_code)
echo "ramp_code = $&ramp_code"
echo "wake_code = $&wake_code"
echo "code_diff_lsb = $&code_diff"
.endc
.end
