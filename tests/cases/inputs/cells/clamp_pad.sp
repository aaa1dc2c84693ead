* ibis: vmax = 1.95
* ibis: Model_type = Input
* ibis: supply = vdd
* ibis: pad = PAD
* ibis: receiver_out = Y
* ibis: gnd_clamp = rgnd
* ibis: power_clamp = rpwr
* One kit diode behind a resistor, so that the sampler places knee points; the power path is a
* resistor alone and the receiver a resistor from the pad, so that each run takes seconds.
.subckt clamp_pad PAD Y VDD VSS
rgnd PAD ng sky130_fd_pr__res_generic_m1 w=5 l=120
xdg VSS ng sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80 rs_int=0
rpwr PAD VDD sky130_fd_pr__res_generic_m1 w=1 l=4000
ry PAD Y sky130_fd_pr__res_generic_m1 w=1 l=100
.ends clamp_pad
