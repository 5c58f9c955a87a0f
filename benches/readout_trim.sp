readout_trim: trim step, range and the residual that the SAR leaves with the half-LSB shift

* SUPPLIES
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* BIAS
* bias sources IB_OTA and IB_DAC in the chain
iota vdl ib 2u
idac vdl ibdac 1u

* LEVELS
vcmo vcmo_src 0 0.9
rcmo vcmo_src vcmo 1k

* DC FEEDBACK
* Each output returns to the opposite input 0.5 V lower, so the loop settles with the gates
* near 0.4 V and INP - INN equal to the input offset that balances the outputs.
vfbp outp inn dc 0.5
vfbn outn inp dc 0.5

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
destroy all
setplot const
let vsup = $vsup
let cross = vector(32)
let cross_cal = vector(32)

* INPUT OFFSET THAT BALANCES EACH CODE, CAL LOW THEN HIGH
let code = 0
while code < 64
  let c = code - 32 * floor(code / 32)
  let t4 = floor(c / 16) * vsup
  let t3 = (floor(c / 8) - 2 * floor(c / 16)) * vsup
  let t2 = (floor(c / 4) - 2 * floor(c / 8)) * vsup
  let t1 = (floor(c / 2) - 2 * floor(c / 4)) * vsup
  let t0 = (c - 2 * floor(c / 2)) * vsup
  let tc = floor(code / 32) * vsup
  alter vc0 dc = $&t0
  alter vc1 dc = $&t1
  alter vc2 dc = $&t2
  alter vc3 dc = $&t3
  alter vc4 dc = $&t4
  alter vcal dc = $&tc
  op
  set x = "$&v(inp)"
  set y = "$&v(inn)"
  destroy all
  setplot const
  if code < 32
    let cross[c] = $x - $y
  else
    let cross_cal[c] = $x - $y
  end
  let code = code + 1
end

* STEP, RANGE AND LINEARITY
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
let shift = (cross[16] - cross_cal[16]) / lsb
echo "trim_cal_shift_lsb = $&shift"

* SAR OVER A FINE SWEEP OF INPUT OFFSET
* With CAL high the open-loop outputs, and so CMP, are high exactly when the applied offset
* exceeds the balancing offset of the trial code, so each decision is read from cross_cal.
let residual = vector(81)
let n = 0
while n < 81
  let vos = (n * 0.05 - 2) * lsb
  let code = 0
  let weight = 16
  while weight >= 1
    let trial = code + weight
    if vos < cross_cal[trial]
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
.endc
.end
