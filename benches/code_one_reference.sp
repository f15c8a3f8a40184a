HEMQAD one code, reference options: whole chain from a supply ramp, one code for 50 words

.include $ROOT/benches/chain_options_reference.inc
.include $ROOT/benches/code_one_body.inc
.end
