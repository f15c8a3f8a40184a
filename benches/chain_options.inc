* Transient options of every chain deck, chosen against the reference options on err_lsb

* KLU breaks .noise, so it stays out of the configuration's [spice] options. The trapezoidal
* rule at reltol 1e-3 put err_lsb 0.7 LSB off on an earlier cut of the chain, so we integrate
* with gear.
.option klu method=gear reltol=1e-3
.param tran_step=20n

* Any XSPICE device makes ngspice drop trtol to 1 for the whole circuit, which doubles the
* timepoints of the chain. The sequencer's bridges are such devices, so we set it back to 7.
*
* wrdata prints 9 digits by default, and at the crossing ff_hot_lowv the core's table then repeated
* its time where ngspice took steps under 1e-13 s, which the readers refuse, so we print 12.
.control
set xtrtol=7
set numdgt=12
.endc
