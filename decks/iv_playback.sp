newt-clamp I-V playback of one model in one driver state, the tables summed as a simulator sums them
vsup vcc 0 @SUPPLY@
vgnd gret 0 0
vpad pad 0 0
@SOURCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pad) i(vpad) i(vsup) i(vgnd)
dc vpad @RANGE@
wrdata points.raw v(pad) i(vpad) i(vsup) i(vgnd)

* convergence recheck at a tenth of the reltol
option reltol=1e-4
dc vpad @RANGE@
wrdata recheck_points.raw v(pad) i(vpad) i(vsup) i(vgnd)
.endc
.end
