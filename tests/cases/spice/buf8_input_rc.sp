* second simulation of the input capacitance of sg13g2_buf_8 A: a step through 20 kohm, charge over swing
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

vvdd VDD 0 1.2
vvss VSS 0 0
vstep S 0 pwl(0 0 100p 0 101p 1.2 4n 1.2 4.001n 0)
rdrive S A 20k
xdut X A VDD VSS sg13g2_buf_8
cload X 0 0.5184p

.control
tran 0.5p 8n 0 0.5p
meas tran q_rise integ i(vstep) from=100p to=4n
meas tran q_fall integ i(vstep) from=4n to=8n
meas tran v_rise find v(A) at=4n
meas tran v_fall find v(A) at=8n
.endc
.end
