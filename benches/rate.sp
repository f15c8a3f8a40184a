HEMQAD rate: whole chain at mid-scale code 512 from power-up for 20 us, timed

.include $ROOT/benches/chain.inc
.include $ROOT/benches/chain_options.inc

* code 512
vd9 dsrc9 0 pwl(0 0 5u {vdd})
rd9 dsrc9 d9 50
rd0 d0 0 50
rd1 d1 0 50
rd2 d2 0 50
rd3 d3 0 50
rd4 d4 0 50
rd5 d5 0 50
rd6 d6 0 50
rd7 d7 0 50
rd8 d8 0 50

.tran 2n 20u 0 {tran_step}

.control
run
rusage all
.endc
.end
