HEMQAD static transfer: the chain from power-up on six codes, its data sources and stop time added by hemqad.static

.include $ROOT/benches/chain.inc
.include $ROOT/benches/chain_options.inc

.tran 2n {stop_time} 0 {tran_step}

.control
run
rusage all
wrdata static.dat v(outp) v(outn) v(vdd) i(vsup) v(refp_src) i(vrefp) v(refn_src) i(vrefn) v(xdut.xfilter.sum1p) v(xdut.xfilter.sum1n)
.endc
.end
