* conv_vedge: whole chain, wake then ten frames of the vertical-edge kernel
.include $ROOT/benches/chain.spice
.include $ROOT/benches/stim/conv_vedge.spice

.control
tran 50n 230u
.endc
.end
