* Reference transient options of the chain decks, for make options-check

.option klu method=trap reltol=1e-4
.param tran_step=1n

* tables printed with 12 digits, as under the chain's options, so that time keeps increasing
.control
set numdgt=12
.endc
