* Pinwake model: read of the whole macro

.include @HEADER@
.include @NETLIST@
.include @ROOT@/macro/pw_colio.spice
.include @ROOT@/macro/pw_decoder.spice
.include @ROOT@/macro/pinwake.spice
.include @ROOT@/benches/fixture.spice
.include read_stimulus.spice
.include array_ic.spice

* charge tolerance under the nodes' own charge, as in the read bench
.option chgtol=1e-15
* start without an operating point, as the read bench does
.ic v(vdd_macro)={vdd} v(vdd_header)={vdd} v(vddp)={vdd}
.tran 20p {tstop} 0 1n uic

.control
set wr_singlescale
set wr_vecnames
save @SAVES@
run
wrdata read.dat @SAVES@
.endc
.end
