HEMQAD codes, reference options: whole chain from a supply ramp, codes 0, 511, 512 and 1023 for 50 words each

.include $ROOT/benches/chain_options_reference.inc
.include $ROOT/benches/codes_body.inc
.end
