* cap_pair: one pixel's capacitor pair under mismatch, relative difference
* Every destination line is tied to its own polarity, so that by translation the
* pixel carries the wiring of one whole array node on each side.
xpix VDD 0 PD VDI DUMP SDUMP
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ CP CP CP CP CP CP CP CP
+ CN CN CN CN CN CN CN CN
+ CP CN 0 0 0 COLP COLN pixel

vvdd VDD 0 {vdd}
vdi VDI 0 0.9
vdump DUMP 0 {vdd-0.125}
vsdump SDUMP 0 {vdd}
ipd PD 0 1n
rcolp COLP 0 1meg
rcoln COLN 0 1meg

* each capacitor node is driven by a 1 mV test source at the reset level
vcp CP 0 dc {vdd} ac 1m
vcn CN 0 dc {vdd} ac 1m

.control
ac lin 1 100k 100k
let cp = -imag(i(vcp)) / (2 * pi * 100k * 1m)
let cn = -imag(i(vcn)) / (2 * pi * 100k * 1m)
let mismatch = 100 * (cp - cn) / ((cp + cn) / 2)
let cp_ff = cp * 1e15
echo "cp_ff = $&cp_ff"
echo "mismatch_pct = $&mismatch"
.endc
.end
