* hold: one pixel held at full differential for the 12.3 ms read of a 64x64 array
xpix VDD 0 PD VDI DUMP SDUMP
+ 0 0 0 0 SP4 0 0 0 0 0 0 0 0 0 0 0 0 0
+ DUMP DUMP DUMP DUMP DUMP DUMP DUMP DUMP
+ DUMP DUMP DUMP DUMP DUMP DUMP DUMP DUMP
+ CP CN RSTR RSTC 0 COLP COLN pixel
xbias VDD 0 EN BIAS_OK IB_OTA IB_DAC IB_LEV VBNCOL bias
xlevels VDD 0 EN IB_LEV VDI VCMI VCMO DUMP levels
xcol VDD 0 COLP COLN 0 VBNCOL BUSP BUSN colsrc

* The default gmin of 1 pS across every junction would discharge the pair by
* several percent of full scale over the hold, far above the kit's leakage.
.option gmin=1e-15

* SUPPLIES AND LOADS
vvdd VDD 0 {vdd}
vdrv VDRV 0 {vdd}
xpd 0 PD sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
ipd PD 0 10n
* the OTA and trim DAC bias inputs, as NMOS diodes
xdota IB_OTA IB_OTA 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xddac IB_DAC IB_DAC 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
cvcmi VCMI 0 1p
cvcmo VCMO 0 1p
cbusp BUSP 0 1p
cbusn BUSN 0 1p

* CONTROLS
* reset for 1.5 us, eight 1 us slots of 10 nA onto the positive capacitor, then hold
ven EN_in 0 pwl(0 0 0.2u 0 0.201u {vdd})
xen EN_in 0 0 VDRV VDRV EN sky130_fd_sc_hd__buf_2
vrst RST_in 0 pwl(0 0 6u 0 6.001u {vdd})
xrstr RST_in 0 0 VDRV VDRV RSTR sky130_fd_sc_hd__buf_2
xrstc RST_in 0 0 VDRV VDRV RSTC sky130_fd_sc_hd__buf_2
vsp SP_in 0 pwl(0 0 6.9975u 0 6.9985u {vdd} 15.0025u {vdd} 15.0035u 0)
xsp SP_in 0 0 VDRV VDRV SP4 sky130_fd_sc_hd__buf_2
vsd SD_in 0 pwl(0 {vdd} 7.0025u {vdd} 7.0035u 0 14.9975u 0 14.9985u {vdd})
xsd SD_in 0 0 VDRV VDRV SDUMP sky130_fd_sc_hd__buf_2

.control
tran 1u 12.32m 0 2u
let diff = v(CN) - v(CP)
meas tran diff_start find diff at=16u
meas tran diff_end find diff at=12.316m
* in percent of the held full-scale signal, eight slots of 10 nA
let drift_signed = 100 * (diff_start - diff_end) / diff_start
let drift = abs(drift_signed)
let signal_pct = 100 * diff_start / 0.25
echo "signal_pct = $&signal_pct"
echo "drift_signed_pct = $&drift_signed"
echo "drift_pct = $&drift"
.endc
.end
