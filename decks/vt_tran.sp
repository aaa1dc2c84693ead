newt-clamp V-t runs of one driver at one corner, the fixtures and the loads
@HEADER@
@NETLIST@
vsup vcc 0 @SUPPLY@
@INPUTS@
@INSTANCES@
@LOADS@

* The trapezoidal rule rang on a settled node and stopped a 10 ns load run with "timestep too
* small" (out18_8ma, min, 8.6 ns), so the runs integrate by Gear with the step held at TSTEP.
* At the default gmin of 1e-12 S, the recheck at reltol 1e-4 stopped the same way where a clamp
* diode of bidir18 turned on as the short line's reflection pulled the pad below ground (max,
* 348 ps); gmin=1e-10 S holds it, 0.2 nA at 2 V, far below every floor of the tables.
.options method=gear itl1=200 itl2=100 itl4=100 gmin=1e-10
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
