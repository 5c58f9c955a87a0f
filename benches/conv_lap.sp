* conv_lap: whole chain, wake then ten frames of the Laplacian kernel
.include $ROOT/benches/chain.spice
.include $ROOT/benches/stim/conv_lap.spice

.control
tran 50n 230u
.endc
.end
