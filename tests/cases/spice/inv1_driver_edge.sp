* second simulation of the driver waveform: sg13g2_inv_1 A falling by a straight ramp of
* 0.0966 ns (0.161 ns from rail to rail) into the load that the char report gives for its rising output
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

vvdd VDD 0 1.2
vvss VSS 0 0
vin A 0 pwl(0 1.2 50p 1.2 211p 0)
xdut Y A VDD VSS sg13g2_inv_1
cload Y 0 {{load}}

.control
tran 0.05p 1.5n 0 0.05p
meas tran t20 when v(y)=0.24 rise=1
meas tran t50 when v(y)=0.6 rise=1
meas tran t80 when v(y)=0.96 rise=1
meas tran t90 when v(y)=1.08 rise=1
meas tran t98 when v(y)=1.176 rise=1
.endc
.end
