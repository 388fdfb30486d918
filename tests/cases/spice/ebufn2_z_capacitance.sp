* second simulation of the capacitance of sg13g2_ebufn_2 Z with TE_B high, for A low and A high
* a step through 20 kohm, charge over swing
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

vvdd VDD 0 1.2
vvss VSS 0 0
vte TE_B 0 1.2
vlow AL 0 0
vhigh AH 0 1.2
vstep_low SL 0 pwl(0 0 100p 0 101p 1.2 2n 1.2 2.001n 0)
vstep_high SH 0 pwl(0 0 100p 0 101p 1.2 2n 1.2 2.001n 0)
rlow SL ZL 20k
rhigh SH ZH 20k
xlow ZL AL TE_B VDD VSS sg13g2_ebufn_2
xhigh ZH AH TE_B VDD VSS sg13g2_ebufn_2

.control
tran 0.5p 4n 0 0.5p
meas tran q_rise_low integ i(vstep_low) from=100p to=2n
meas tran q_fall_low integ i(vstep_low) from=2n to=4n
meas tran q_rise_high integ i(vstep_high) from=100p to=2n
meas tran q_fall_high integ i(vstep_high) from=2n to=4n
meas tran v_rise find v(ZL) at=2n
meas tran v_fall find v(ZH) at=4n
.endc
.end
