HEMQAD core_codes: the core with clkgen and qdac_drv, each word shared onto the filter's input, codes 0, 511, 512 and 1023

.include $ROOT/benches/chain_options.inc
.include $ROOT/benches/core_codes_body.inc
.end
