* in_pad: 1.8 V input pad with ground and power clamp diodes and a two-inverter receiver.
* ibis: Model_type = Input
* ibis: supply = vdd
* ibis: vmax = 1.95
* ibis: pad = PAD
* ibis: receiver_out = Y
* ibis: gnd_clamp = rgnd
* ibis: power_clamp = rpwr
*
* Clamps: kit diodes placed with rs_int=0 (as the kit's own _esd subcircuits place them; see
* architecture part 11), each behind a metal-1 series resistor of the cell's own (5 um x 120 um,
* about 3 ohm) so that the clamp current at -Vmax and 2Vmax stays under about 0.5 A.
* rgnd and rpwr have PAD as their first node: their current is the clamp path's current into the
* cell, IBIS sign, and it splits I_off by the rail each current flows to.
.subckt in_pad PAD Y VDD VSS
rgnd PAD ng sky130_fd_pr__res_generic_m1 w=5 l=120
xdg VSS ng sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80 rs_int=0
rpwr PAD np sky130_fd_pr__res_generic_m1 w=5 l=120
xdp np VDD sky130_fd_pr__diode_pd2nw_05v5 area=400 perim=80 rs_int=0
* Receiver: PAD -> inverter -> inverter -> Y. The first inverter is ratioed, nfet 5 um to pfet
* 1 um, so its trip sits near the nfet's threshold and moves less with the supply: its trip levels
* over typ, min and max then lie within 5 % of Vcc of each other, as Vinl and Vinh (one value over
* the corners in IBIS 3.2) must to stay within 5 % of Vcc of every corner's own trip (rows
* rx_vinl_gap, rx_vinh_gap). With 1 um to 2 um the high trip moved 95 mV, 5.9 % of Vcc at min.
xn1 yb PAD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp1 yb PAD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn2 Y yb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp2 Y yb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends in_pad
