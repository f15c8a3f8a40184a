HEMQAD glitch: whole chain from a supply ramp, codes 0, 1023, 767, 512 and 256, fine steps around the last swaps of each code

.include $ROOT/benches/chain_options.inc
.include $ROOT/benches/chain.inc
.include $ROOT/benches/glitch_data.inc

.tran 2n 161u 0 {tran_step}

.control
run
rusage all
wrdata glitch.dat v(outp) v(outn) v(vdd) i(vsup) v(refp_src) i(vrefp) v(refn_src) i(vrefn)
.endc
.end
