* Body of the core's decks: clkgen, qdac_drv and the core from a supply ramp, into the filter's input

.include $ROOT/benches/sources.inc
.include $ROOT/benches/core_data.inc

.include $ROOT/blocks/clkgen.spice
.include $ROOT/blocks/qdac_drv.spice
.include $ROOT/blocks/biquad_input.spice

* The skewed bits come from the bench (core_data.inc), as the sequencer would give them.
xclk vdd 0 clk1 clk2 q0 q1 q2 q3 q0b q1b q2b q3b fa fb fab fbb q0h q1h q2h q3h fah fbh clkgen
xdrv vdd 0 q0 q1 q2 q3 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 rst rstb hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9 qdac_drv
xcore vdd 0 refp refn sharep sharen q0b q1b q2b q3b q0h q1h q2h q3h rst rstb hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9 qdac_core

* filter input, its summing nodes held at vcmi as the first integrator holds them
xload vdd 0 sharep sharen sum1p sum1n vcm vcmi q0 q2 q0b q1b q2b q3b q0h q1h q2h q3h fb biquad_input
vvcm vcm_src 0 pwl(0 0 5u 0.9)
rvcm vcm_src vcm 50
vvcmi vcmi_src 0 pwl(0 0 5u 0.45)
rvcmi vcmi_src vcmi 50
rsum1p vcmi_src sum1p 50
rsum1n vcmi_src sum1n 50

.tran 2n 46u 0 {tran_step}

.save v(sharep) v(sharen) v(vdd) i(vsup)
.control
run
wrdata core_codes.dat v(sharep) v(sharen)
.endc
