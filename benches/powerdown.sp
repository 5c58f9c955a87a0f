* powerdown: whole chain with EN low, supply current
.include $ROOT/benches/chain.spice
.include $ROOT/benches/stim/powerdown.spice

.control
tran 50n 20u
meas tran idd_avg avg i(vvdd) from=10u to=20u
let idd_na = -idd_avg * 1e9
echo "idd_na = $&idd_na"
.endc
.end
