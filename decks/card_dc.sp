newt-clamp diode card DC runs: the kit diode alone, forward and reverse sweeps
@HEADER@
va a 0 0
xd a 0 @DIODE@ @GEOMETRY@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc va @FORWARD@
wrdata forward.raw i(va)
dc va @REVERSE@
wrdata reverse.raw i(va)

* convergence recheck at a tenth of the reltol
option reltol=1e-4
dc va @FORWARD@
wrdata recheck_forward.raw i(va)
dc va @REVERSE@
wrdata recheck_reverse.raw i(va)
.endc
.end
