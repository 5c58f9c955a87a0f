* conv_lap: whole chain, wake then ten frames, each after a 20 us gap, of the Laplacian kernel
.include $ROOT/benches/chain.spice
.include $ROOT/benches/stim/conv_lap.spice

.control
tran 50n 430u 0 0.5u
.endc
.end
