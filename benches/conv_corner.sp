* conv_corner: whole chain, wake then ten frames of the lower-left-corner kernel
.include $ROOT/benches/chain.spice
.include $ROOT/benches/stim/conv_corner.spice

.control
tran 50n 230u
.endc
.end
