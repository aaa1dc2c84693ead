newt-clamp diode card check: the kit diode and the card's D element at unseen biases, DC and AC
@HEADER@
@NETLIST@
.include "@CARD@"
vdummy dummy 0 0
rdummy dummy 0 1
@COPIES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdummy 0 1 1
wrdata dc.raw @DCCOLUMNS@
ac lin 1 @FREQUENCY@ @FREQUENCY@
@LETS@
wrdata ac.raw @ACCOLUMNS@

* convergence recheck at a tenth of the reltol
option reltol=1e-4
dc vdummy 0 1 1
wrdata recheck_dc.raw @DCCOLUMNS@
ac lin 1 @FREQUENCY@ @FREQUENCY@
@LETS@
wrdata recheck_ac.raw @ACCOLUMNS@
.endc
.end
