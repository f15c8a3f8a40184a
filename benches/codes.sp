HEMQAD codes: whole chain from a supply ramp, codes 0, 511, 512 and 1023 for 50 words each

.include $ROOT/benches/chain_options.inc
.include $ROOT/benches/chain.inc
.include $ROOT/benches/codes_data.inc

.tran 2n 215u 0 {tran_step}

.control
run
wrdata codes.dat v(outp) v(outn) v(vdd) i(vsup) v(refp_src) i(vrefp) v(refn_src) i(vrefn) v(xdut.xfilter.sum1p) v(xdut.xfilter.sum1n)
wrdata filter.dat v(xdut.filtp) v(xdut.filtn) v(xdut.xfilter.v1p) v(xdut.xfilter.v1n)
.endc
.end
