HEMQAD stair: one run of four codes from power-up, its data subcircuit added by hemqad.stair_bench

.include $ROOT/benches/chain.inc
.include $ROOT/benches/chain_options.inc
.include $ROOT/benches/stair_data.inc

.tran 2n 151u 0 {tran_step}

.control
run
wrdata stair.dat v(outp) v(outn) v(vdd) i(vsup) v(refp_src) i(vrefp) v(refn_src) i(vrefn) v(xdut.xfilter.sum1p) v(xdut.xfilter.sum1n)
.endc
.end
