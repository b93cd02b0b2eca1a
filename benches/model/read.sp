* Pinwake model: read of the whole macro

.include @HEADER@
.include @NETLIST@
.include @ROOT@/macro/pw_colio.spice
.include @ROOT@/macro/pw_decoder.spice
.include @ROOT@/macro/pinwake.spice
.include @ROOT@/benches/fixture.spice
.include read_stimulus.spice
.include array_ic.spice

.option noopiter
* charge tolerance under the nodes' own charge, as in the read bench
.option chgtol=1e-15
.tran 20p {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
save @SAVES@
run
wrdata read.dat @SAVES@
.endc
.end
