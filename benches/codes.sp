HEMQAD codes: whole chain from a supply ramp, codes 1023, 0, 511 and 512 for 50 words each, 1023 on d through reset

.include $ROOT/benches/chain_options.inc
.include $ROOT/benches/chain.inc
.include $ROOT/benches/codes_data.inc

* the sequencer's outputs, to show them held at the reset code until release
.save v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(xdut.s7) v(xdut.s8) v(xdut.s9)

.tran 2n 215u 0 {tran_step}

.control
run
wrdata codes.dat v(outp) v(outn) v(vdd) i(vsup) v(refp_src) i(vrefp) v(refn_src) i(vrefn) v(xdut.xfilter.sum1p) v(xdut.xfilter.sum1n)
wrdata filter.dat v(xdut.filtp) v(xdut.filtn) v(xdut.xfilter.v1p) v(xdut.xfilter.v1n)
wrdata sequencer.dat v(vdd) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(xdut.s7) v(xdut.s8) v(xdut.s9)
.endc
.end
