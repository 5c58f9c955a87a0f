readout_trim: trim step, range and the residual that the SAR leaves with the half-LSB shift

* SUPPLIES
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* BIAS
* bias sources IB_OTA and IB_DAC in the chain
iota vdd ib 2u
idac vdd ibdac 1u

* LEVELS
vcmi vcmi_src 0 0.4
rcmi vcmi_src vcmi 1k
vcmo vcmo_src 0 0.9
rcmo vcmo_src vcmo 1k

* INPUT
* Input-referred offset applied as a differential input, INP above INN when positive
vid inp vcmi dc 0
rinn vcmi inn 1k

* CONTROLS
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vcal ccal 0 0
xbt0 c0 0 0 vdl vdl trim0 sky130_fd_sc_hd__buf_2
xbt1 c1 0 0 vdl vdl trim1 sky130_fd_sc_hd__buf_2
xbt2 c2 0 0 vdl vdl trim2 sky130_fd_sc_hd__buf_2
xbt3 c3 0 0 vdl vdl trim3 sky130_fd_sc_hd__buf_2
xbt4 c4 0 0 vdl vdl trim4 sky130_fd_sc_hd__buf_2
xbcal ccal 0 0 vdl vdl cal sky130_fd_sc_hd__buf_2
xbstr 0 0 0 vdl vdl strobe sky130_fd_sc_hd__buf_2

* OTA, TRIM AND COMPARATOR
xota vdd 0 inp inn outp outn vcmo ib trimp trimn ota
xdac vdd 0 trim0 trim1 trim2 trim3 trim4 cal ibdac trimp trimn trimdac
xcmp vdd 0 outp outn strobe cmp strongarm
cloadp outp 0 1p
cloadn outn 0 1p

.control
op
set vsup = "$&v(vdd)"
setplot const
let vsup = $vsup
let t0 = 0
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0

* INPUT OFFSET THAT BALANCES EACH CODE
let code = 0
let cross = vector(32)
while code < 32
  let t4 = floor(code / 16) * vsup
  let t3 = (floor(code / 8) - 2 * floor(code / 16)) * vsup
  let t2 = (floor(code / 4) - 2 * floor(code / 8)) * vsup
  let t1 = (floor(code / 2) - 2 * floor(code / 4)) * vsup
  let t0 = (code - 2 * floor(code / 2)) * vsup
  alter vc0 dc = $&t0
  alter vc1 dc = $&t1
  alter vc2 dc = $&t2
  alter vc3 dc = $&t3
  alter vc4 dc = $&t4
  dc vid -0.03 0.03 0.0002
  let vd = v(outp) - v(outn)
  meas dc x_coarse when vd=0 cross=1
  let lo = x_coarse - 0.0004
  let hi = x_coarse + 0.0004
  dc vid $&lo $&hi 0.000002
  let vd = v(outp) - v(outn)
  meas dc x_fine when vd=0 cross=1
  set x = "$&x_fine"
  destroy all
  setplot const
  let cross[code] = $x
  let code = code + 1
end
let lsb = (cross[0] - cross[31]) / 31
let step_mv = 1000 * lsb
let range_mv = 1000 * (cross[0] - cross[31]) / 2
echo "trim_step_mv = $&step_mv"
echo "trim_range_mv = $&range_mv"
let dnl = vector(31)
let k = 0
while k < 31
  let dnl[k] = abs((cross[k] - cross[k + 1]) / lsb - 1)
  let k = k + 1
end
let dnl_max = vecmax(dnl)
echo "trim_dnl_lsb = $&dnl_max"
let mid_mv = -1000 * (cross[15] + cross[16]) / 2
echo "trim_mid_offset_mv = $&mid_mv"

* CALIBRATION SHIFT AT CODE 16
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = $&vsup
alter vcal dc = $&vsup
dc vid -0.03 0.03 0.0002
let vd = v(outp) - v(outn)
meas dc xc_coarse when vd=0 cross=1
let lo = xc_coarse - 0.0004
let hi = xc_coarse + 0.0004
dc vid $&lo $&hi 0.000002
let vd = v(outp) - v(outn)
meas dc xc_fine when vd=0 cross=1
set x = "$&xc_fine"
destroy all
setplot const
let shift = (cross[16] - $x) / lsb
echo "trim_cal_shift_lsb = $&shift"

* SAR OVER A FINE SWEEP OF INPUT OFFSET
* The comparator is read as the sign of VOUTP - VOUTN at DC with CAL high.
let offsets = vector(41) * 0.1 - 2
let residual = vector(41)
let n = 0
while n < 41
  let vos = offsets[n] * lsb
  alter vid dc = $&vos
  let code = 0
  let weight = 16
  while weight >= 1
    let trial = code + weight
    let t4 = floor(trial / 16) * vsup
    let t3 = (floor(trial / 8) - 2 * floor(trial / 16)) * vsup
    let t2 = (floor(trial / 4) - 2 * floor(trial / 8)) * vsup
    let t1 = (floor(trial / 2) - 2 * floor(trial / 4)) * vsup
    let t0 = (trial - 2 * floor(trial / 2)) * vsup
    alter vc0 dc = $&t0
    alter vc1 dc = $&t1
    alter vc2 dc = $&t2
    alter vc3 dc = $&t3
    alter vc4 dc = $&t4
    op
    set high = "$&v(outp)"
    set low = "$&v(outn)"
    destroy all
    setplot const
    if $high < $low
      let code = trial
    end
    let weight = floor(weight / 2)
  end
  let residual[n] = (vos - cross[code]) / lsb
  let n = n + 1
end
let worst = vecmax(abs(residual))
echo "trim_residual_lsb = $&worst"
let worst_mv = worst * lsb * 1000
echo "trim_residual_mv = $&worst_mv"
print offsets residual
.endc
.end
