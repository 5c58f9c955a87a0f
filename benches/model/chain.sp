* model chain: whole chain, wake then the ten Laplacian frames and a dark read with node D on the dump
.include $ROOT/benches/chain.spice
.include $ROOT/benches/stim/model_chain.spice

.control
tran 50n 471u 0 0.5u
.endc
.end
