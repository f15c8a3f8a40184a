* Body of the one-code decks: the whole chain from a supply ramp, one code for 50 words. The
* options check runs the four codes of the codes bench as four such runs, side by side, under
* the chain's transient options (benches/code_one.sp) and under the reference options
* (benches/code_one_reference.sp). The code is the parameter code, set with --at code=N.

.include $ROOT/benches/chain.inc

.param code=512
* bit b of the code, 0 or 1
.func bit(b) {floor(code / pow(2, b)) - 2 * floor(code / pow(2, b + 1))}

* each data bit rises with the supply when it is set, and stays low when it is not
vd0 dsrc0 0 pwl(0 0 5u {vdd * bit(0)})
rd0 dsrc0 d0 50
vd1 dsrc1 0 pwl(0 0 5u {vdd * bit(1)})
rd1 dsrc1 d1 50
vd2 dsrc2 0 pwl(0 0 5u {vdd * bit(2)})
rd2 dsrc2 d2 50
vd3 dsrc3 0 pwl(0 0 5u {vdd * bit(3)})
rd3 dsrc3 d3 50
vd4 dsrc4 0 pwl(0 0 5u {vdd * bit(4)})
rd4 dsrc4 d4 50
vd5 dsrc5 0 pwl(0 0 5u {vdd * bit(5)})
rd5 dsrc5 d5 50
vd6 dsrc6 0 pwl(0 0 5u {vdd * bit(6)})
rd6 dsrc6 d6 50
vd7 dsrc7 0 pwl(0 0 5u {vdd * bit(7)})
rd7 dsrc7 d7 50
vd8 dsrc8 0 pwl(0 0 5u {vdd * bit(8)})
rd8 dsrc8 d8 50
vd9 dsrc9 0 pwl(0 0 5u {vdd * bit(9)})
rd9 dsrc9 d9 50

* 50 words from 10 us, read four periods later, and a period's margin
.tran 2n 65u 0 {tran_step}

.control
run
wrdata code_one.dat v(outp) v(outn) v(vdd) i(vsup) v(refp_src) i(vrefp) v(refn_src) i(vrefn) v(xdut.xfilter.sum1p) v(xdut.xfilter.sum1n)
.endc
