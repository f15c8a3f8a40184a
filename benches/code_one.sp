HEMQAD one code: whole chain from a supply ramp, one code for 50 words, the chain's options

.include $ROOT/benches/chain_options.inc
.include $ROOT/benches/code_one_body.inc
.end
