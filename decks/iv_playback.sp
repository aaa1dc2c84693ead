newt-clamp I-V playback: the IBIS tables of one model, as a simulator sums them, at given pad voltages
* Fields: SUPPLY (the corner's Vcc, V), PADS (pwl pairs index, pad voltage), LAST (last index),
* SOURCES (one B source per table: ground-relative ones pwl(V(pad), ...) from pad to the ground
* return gret, Vcc-relative ones pwl(V(vcc)-V(pad), ...) from pad to vcc; current into the buffer is
* positive), OUT (the table file).
* i(vsup) and i(vgnd) are the currents the tables return through Vcc and through ground.
vsup vcc 0 @SUPPLY@
vgnd gret 0 0
vidx idx 0 0
bpadv padd 0 V = pwl(V(idx), @PADS@)
vpad pad padd 0
@SOURCES@
.control
set num_threads=1
save i(vpad) v(pad) i(vsup) i(vgnd)
dc vidx 0 @LAST@ 1
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(pad) i(vpad) i(vsup) i(vgnd)
quit
.endc
.end
