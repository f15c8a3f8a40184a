* The sequencer's RTL in Icarus through d_cosim, and its bridges, for every deck that runs it

* compiled by make
.model qdac_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/qdac_seq.vvp"]

* One threshold for both levels. A clock edge that takes longer than the bridge delay (1 ns)
* to cross a band between in_low and in_high reaches Icarus as two edges (0 to x, x to 1),
* and the period stages then load twice.
.model qdac_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model qdac_seq_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
