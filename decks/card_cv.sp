newt-clamp diode card C-V run: one copy of the kit diode at each bias of the list, AC at one frequency
@HEADER@
@COPIES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 @FREQUENCY@ @FREQUENCY@
@LETS@
wrdata cv.raw @COLUMNS@

* convergence recheck at a tenth of the reltol
option reltol=1e-4
ac lin 1 @FREQUENCY@ @FREQUENCY@
@LETS@
wrdata recheck_cv.raw @COLUMNS@
.endc
.end
