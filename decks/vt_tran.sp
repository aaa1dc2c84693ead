newt-clamp V-t runs of one driver at one corner, the fixtures and the loads
@HEADER@
@NETLIST@
vsup vcc 0 @SUPPLY@
@INPUTS@
@INSTANCES@
@LOADS@

* The trapezoidal rule rang on a settled node and stopped a 10 ns load run with "timestep too
* small" (out18_8ma, min, 8.6 ns), so the runs integrate by Gear with the step held at TSTEP.
.options method=gear itl1=200 itl2=100 itl4=100
.control
set num_threads=1
optran 1 1 10 0 1n 0
set wr_singlescale
set wr_vecnames
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
linearize @SAVES@
@WRITE@

* convergence recheck at a tenth of the reltol
option reltol=1e-4
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
linearize @SAVES@
@REWRITE@
* No quit: after a transient, ngspice 45 crashed on quit (exit 139, its tables written)
* when the deck sets .option seed, as signoff's header does; batch mode ends the run.
.endc
.end
