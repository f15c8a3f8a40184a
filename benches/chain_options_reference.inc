* Reference transient options of the chain decks, for make options-check

.option klu method=trap reltol=1e-4
.param tran_step=1n
