newt-clamp V-t playback of the IBIS driver built from the written file, both edges, into the loads
vsup vcc 0 @SUPPLY@
vgnd gret 0 0
@DRIVERS@
@INSTANCES@
@LOADS@

* A pad held only by B sources and capacitors has no DC conductance where its tables are flat, a
* singular operating point. 1e-12 S from every node to ground mends it, far below the tables'
* 6 digits (1 pA at 1 V).
.options rshunt=1e12 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
linearize @SAVES@
wrdata loads.raw @SAVES@

* convergence recheck at a tenth of the reltol
option reltol=1e-4
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
linearize @SAVES@
wrdata recheck_loads.raw @SAVES@
.endc
.end
