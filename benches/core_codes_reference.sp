HEMQAD core_codes, reference options: the core with clkgen and qdac_drv, codes 0, 511, 512 and 1023

.include $ROOT/benches/chain_options_reference.inc
.include $ROOT/benches/core_codes_body.inc
.end
