HEMQAD stair: whole chain, 16 evenly spaced codes from 0 to 1023, 32 words each

.include $ROOT/benches/chain.inc
.include $ROOT/benches/stair_data.inc

.tran 2n 527u

.control
run
wrdata stair.dat v(outp) v(outn) v(vdd) i(vsup) v(refp_src) i(vrefp) v(refn_src) i(vrefn) v(xdut.xfilter.sum1p) v(xdut.xfilter.sum1n)
.endc
.end
