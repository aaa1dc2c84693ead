newt-clamp drive level: the driver of one cell in one state, its pad open, the settled pad voltage
* Fields: HEADER (the corner's kit and conditions), NETLIST (the cell), INSTANCE, SUPPLY (V),
* STATE (input and enable sources), OUT (the table file).
* No source and no load on the pad: a driver that drives low must settle within 10 % of VSS, one
* that drives high within 10 % of Vcc, so a Polarity that disagrees with the netlist shows here.
@HEADER@
@NETLIST@
@INSTANCE@
vsup vcc 0 @SUPPLY@
@STATE@
.options itl1=200 itl2=100
.control
set num_threads=1
optran 1 1 10 0 1n 0
op
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(pad)
quit
.endc
.end
