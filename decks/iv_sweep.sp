newt-clamp DC and AC runs of one cell at one corner, every driver state
@HEADER@
@NETLIST@
@INSTANCE@
vsup vcc 0 @SUPPLY@
@STATE@

* pad = V(ps) + V(st) * V(idx): the index steps by one every 2^-10 s, a breakpoint at every step
@INDEX@
vps ps 0 0
vst st 0 0
bpadv padd 0 V = V(ps) + V(st) * V(idx)
* pad source, its branch current the pad current (IBIS sign is minus i(vpad))
vpad pad padd dc 0 ac 1

.options itl1=200 itl2=100 itl4=100
.control
set num_threads=1
* transient-op fallback off (step 0), so a point that fails to converge fails the run
optran 1 1 10 0 1n 0
set wr_singlescale
set wr_vecnames
save v(pad) i(vpad) @SAVES@
@ANALYSES@

* convergence recheck at a tenth of the reltol
option reltol=1e-4
@RECHECK@
* No quit: after a transient, ngspice 45 crashed on quit (exit 139, its tables written)
* when the deck sets .option seed, as signoff's header does; batch mode ends the run.
.endc
.end
