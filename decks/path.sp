newt-clamp two-buffer path: driver, RC line and receiver, both edges, the input ramp at t = 0
@HEADER@
@NETLIST@
vsup vcc 0 @SUPPLY@
vgnd gret 0 0
@SUBCKTS@
@SOURCES@
@INSTANCES@
@LINES@

@OPTIONS@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
linearize @SAVES@
wrdata path.raw @SAVES@

* convergence recheck at a tenth of the reltol
option reltol=1e-4
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
linearize @SAVES@
wrdata recheck_path.raw @SAVES@
* No quit: after a transient, ngspice 45 crashed on quit (exit 139, its tables written)
* when the deck sets .option seed, as signoff's header does; batch mode ends the run.
.endc
.end
