* noise: reset noise of the pixel pair, follower and column noise, kTC of the sampling capacitors and the OTA's noise, from .noise
.include $ROOT/spice/column.spice
.include $ROOT/spice/bus.spice

* Every .noise below integrates from 10 Hz to 10 GHz. The networks' bands
* end near 10 MHz, but the switches' thermal noise reaches far above: at tt,
* raising the limit from 1 to 10 GHz adds up to 2% to a term, and from 10 to
* 100 GHz 0.4%. Drift slower than a frame, whose read lasts 12.3 ms (13 Hz),
* is held in the trim at each wake. Bench stand-ins that are no part of the
* chip are noiseless (noisy=0), so that each network gives its own term
* alone.

* The amplifier's operating point paths below are 1 Tohm, which would lose
* to the default gmin of 1 pS across each junction on its inputs.
.option gmin=1e-15

* SUPPLIES AND BIASES
vvdd VDD 0 {vdd}
* the reference source that .noise names, on a net of its own
vnref NREF 0 0 ac 1
rnref NREF 0 1k noisy=0
ibn VDD VBN 1u
xdbn VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
vvdi VDI 0 1.0
vdump DUMP 0 {vdd-0.125}
vcmi VCMI_S 0 0.4
rcmi VCMI_S VCMI 1k noisy=0
vcmo VCMO_S 0 0.9
rcmo VCMO_S VCMO 1k noisy=0

* PIXEL IN RESET
* The reset switches are on (RSTR and RSTC high), node D is on the dump, the row
* and column are selected, and the column load is that of pixel_pair.
xpr VDD 0 PDR VDI DUMP VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ CPR CPR CPR CPR CPR CPR CPR CPR
+ CNR CNR CNR CNR CNR CNR CNR CNR
+ CPR CNR VDD VDD VDD COLPR COLNR pixel
xpdr 0 PDR sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
xselpr COLPR VDD SINKPR 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xsinkpr SINKPR VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xselnr COLNR VDD SINKNR 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xsinknr SINKNR VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xoffpr COLPR 0 COLPR 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=0 pd=8.58 ps=0 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=61 m=61
xoffnr COLNR 0 COLNR 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=0 pd=8.58 ps=0 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=61 m=61
cwpr COLPR 0 384f
cwnr COLNR 0 384f
* a test current into CP, on only for the follower's gain
iinj 0 CPR dc 0 ac 0

* PIXEL FOLLOWERS ONTO THE BUS
* The capacitor nodes are held mid-window by ideal sources, so that only the
* followers, the column and the bus make noise. The bus carries the readout
* in its sampling phase.
xpf VDD 0 PDF VDI DUMP VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ CPF CPF CPF CPF CPF CPF CPF CPF
+ CNF CNF CNF CNF CNF CNF CNF CNF
+ CPF CNF 0 0 VDD COLPF COLNF pixel
xpdf 0 PDF sky130_fd_pr__diode_pw2nd_05v5 area=4.4 perim=8.4
vcpf CPF 0 {vdd-0.125}
vcnf CNF 0 {vdd-0.125}
xcolf VDD 0 COLPF COLNF VDD VBN BUSPF BUSNF column
xbusf VDD 0 BUSPF BUSNF readout_bus
xscf VDD 0 BUSPF BUSNF INPF INNF OUTPF OUTNF VCMI VCMO VDD 0 0 0 scamp
xotaf VDD 0 INPF INNF OUTPF OUTNF VCMO IBF TRIMPF TRIMNF ota
xdacf VDD 0 0 0 0 0 VDD 0 IBDF TRIMPF TRIMNF trimdac
xcmpf VDD 0 OUTPF OUTNF 0 CMPF strongarm
ibf VDD IBF 2u
ibdf VDD IBDF 1u
cloadpf OUTPF 0 1p
cloadnf OUTNF 0 1p

* READOUT IN ITS SAMPLING PHASE
* Pixel follower, column switch and bus wiring as in readout_settle, at the
* reset level and noiseless: their noise is the follower term. VCMI and VCMO
* are stiff here, since through a shared source impedance the two sides would
* load each other's top plate and spoil the weighing of the capacitors.
vcmis VCMIS 0 0.4
vcmos VCMOS 0 0.9
vbps BPS_S 0 1.15
rbps BPS_S BPS 25k noisy=0
cbps BPS 0 2p
vbns BNS_S 0 1.15
rbns BNS_S BNS 25k noisy=0
cbns BNS 0 2p
xscs VDD 0 BPS BNS INPS INNS OUTPS OUTNS VCMIS VCMOS VDD 0 0 0 scamp
xotas VDD 0 INPS INNS OUTPS OUTNS VCMOS IBS TRIMPS TRIMNS ota
xdacs VDD 0 0 0 0 0 VDD 0 IBDS TRIMPS TRIMNS trimdac
xcmps VDD 0 OUTPS OUTNS 0 CMPS strongarm
ibs VDD IBS 2u
ibds VDD IBDS 1u
cloadps OUTPS 0 1p
cloadns OUTNS 0 1p
* test currents into the positive top plate and the negative output, on only
* to weigh the capacitors
itop 0 INPS dc 0 ac 0
iout 0 OUTNS dc 0 ac 0

* The charge that opening the top-plate switches leaves on the two inputs,
* divided by Cs, which is the bus voltage that would put the same charge
* there. Each side holds Cs to its bottom plate, Cf to its plate on the
* crossed output and the rest of the node to ground. KT is the node's whole
* capacitance over Cs and KF is Cf over Cs, both set by the .ac runs below.
vkt KT 0 1.5
vkf KF 0 0.5
bcharge QS 0 v = v(KT) * (v(INPS) - v(INNS)) - (v(xscs.botp) - v(xscs.botn))
+ - v(KF) * (v(xscs.platep) - v(xscs.platen))

* READOUT IN ITS AMPLIFYING PHASE
* The network of ota_loop, closed, with operating point paths that set the
* OTA inputs near VCMI and hand the feedback to Cf above 0.3 Hz.
vbpa BPA_S 0 1.0 ac 0.5
rbpa BPA_S BPA 25k noisy=0
cbpa BPA 0 2p
vbna BNA_S 0 1.0 ac 0.5 180
rbna BNA_S BNA 25k noisy=0
cbna BNA 0 2p
xsca VDD 0 BPA BNA INPA INNA OUTPA OUTNA VCMI VCMO 0 VDD 0 0 scamp
xotaa VDD 0 INPA INNA OUTPA OUTNA VCMO IBA TRIMPA TRIMNA ota
xdaca VDD 0 0 0 0 0 VDD 0 IBDA TRIMPA TRIMNA trimdac
xcmpa VDD 0 OUTPA OUTNA 0 CMPA strongarm
iba VDD IBA 2u
ibda VDD IBDA 1u
cloadpa OUTPA 0 1p
cloadna OUTNA 0 1p
vshp OUTNA SHIFTP dc 0.5
rdcp SHIFTP INPA 1t noisy=0
vshn OUTPA SHIFTN dc 0.5
rdcn SHIFTN INNA 1t noisy=0

.control
* Every analysis starts from an empty set of plots, so that its plots are
* always named ac1, or noise1 and noise2 (the integral). Results are kept in
* the constants plot, which every later plot can read.

* PIXEL PAIR
* Each capacitor node is reset twice for one read: by the frame's reset,
* whose noise is held through the integration in the signal level, and by
* the read's own reset, whose noise is in the reset level. The two are
* microseconds apart, far beyond the reset's time constant, so they are not
* correlated and delta-reset sampling adds their powers rather than
* cancelling them. CP and CN reset through their own switches, so their
* noise is not correlated either. The read therefore carries the reset
* noise of both nodes twice over.
noise v(CPR, CNR) vnref dec 20 10 10g
setplot const
let pair_cap = noise2.onoise_total
destroy all
alter iinj acmag=1
ac lin 1 1k 1k
let gain = real(v(COLPR) / v(CPR))
let node = 1e15 * imag(1 / v(CPR)) / (2 * pi * 1k)
setplot const
let follower_gain = ac1.gain
let pair_node_ff = ac1.node
alter iinj acmag=0
let pair = sqrt(2) * follower_gain * pair_cap
echo "follower_gain = $&follower_gain"
echo "pair_node_ff = $&pair_node_ff"

* FOLLOWERS AND COLUMN
* Taken on the bus, outside the readout's switches, whose noise is in the
* sampling term. The bus is read twice, at the signal level and at the reset
* level, one cycle apart, and the output is their difference. Noise at f is
* weighted by 4 sin^2(pi f T) for that spacing T, which takes out most of the
* flicker noise of the follower and the column sink. The weight is worked
* point by point up to 10 MHz, and by its mean of 2 above, where the spectrum
* varies slowly over the weight's 1 MHz period.
let spacing = 1u
destroy all
noise v(BUSPF, BUSNF) vnref lin 400 25k 10meg
setplot noise1
let weighted = onoise_spectrum^2 * 4 * sin(pi * frequency * const.spacing)^2
let band = (frequency[1] - frequency[0]) * mean(weighted) * length(weighted)
setplot const
let follower_low = noise1.band
destroy all
noise v(BUSPF, BUSNF) vnref dec 20 10meg 10g
setplot const
let follower = sqrt(follower_low + 2 * noise2.onoise_total^2)

* SAMPLING CAPACITORS
* The top plate's admittance with the readout's response to it, then the
* charge that the positive bus and the negative output put onto it, each at
* 1 kHz. In the sampling phase the OTA drives its shorted outputs, so Cf is
* seen multiplied at the top plate, and its share is taken out again.
let omega = 2 * pi * 1k
destroy all
alter itop acmag=1
ac lin 1 1k 1k
let y = 1 / v(INPS)
let plate = v(xscs.platep) / v(INPS)
let bottom = v(xscs.botp) / v(INPS)
setplot const
let top_y = ac1.y
let top_plate = ac1.plate
let top_bottom = ac1.bottom
alter itop acmag=0
destroy all
alter vbps acmag=1
ac lin 1 1k 1k
let c = real(v(INPS) * const.top_y / (i * const.omega * v(xscs.botp)))
setplot const
let cs = ac1.c
alter vbps acmag=0
destroy all
alter iout acmag=1
ac lin 1 1k 1k
let c = real(v(INPS) * const.top_y / (i * const.omega * v(xscs.platep)))
setplot const
let cf = ac1.c
alter iout acmag=0
let top = imag(top_y) / omega + real(cs * top_bottom + cf * top_plate)
let cs_ff = 1e15 * cs
let cf_ff = 1e15 * cf
let top_other_ff = 1e15 * (top - cs - cf)
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
echo "top_other_ff = $&top_other_ff"
let kt = top / cs
let kf = cf / cs
alter vkt dc = $&kt
alter vkf dc = $&kf
destroy all
noise v(QS) vnref dec 20 10 10g
setplot const
let sampling = noise2.onoise_total

* AMPLIFIER
destroy all
ac lin 1 10k 10k
let gain = real((v(OUTPA) - v(OUTNA)) / (v(BPA) - v(BNA)))
setplot const
let readout_gain = ac1.gain
echo "readout_gain = $&readout_gain"
destroy all
noise v(OUTPA, OUTNA) vbpa dec 20 10 10g
setplot const
let amplifier = noise2.onoise_total

* FIGURES, MV RMS
* The pair, follower and sampling terms are at the bus and reach the output
* through the readout's gain, the amplifier's term is at the output.
let noise_pair_mv = 1e3 * pair
let noise_follower_mv = 1e3 * follower
let noise_cs_mv = 1e3 * sampling
let noise_ota_mv = 1e3 * amplifier
let bus_total = sqrt(pair^2 + follower^2 + sampling^2)
let noise_out_mv = 1e3 * sqrt((readout_gain * bus_total)^2 + amplifier^2)
echo "noise_pair_mv = $&noise_pair_mv"
echo "noise_follower_mv = $&noise_follower_mv"
echo "noise_cs_mv = $&noise_cs_mv"
echo "noise_ota_mv = $&noise_ota_mv"
echo "noise_out_mv = $&noise_out_mv"
.endc
.end
