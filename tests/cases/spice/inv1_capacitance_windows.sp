* second simulation of the input capacitance of sg13g2_inv_1 A: each edge of the library's
* waveform on its own inverter, the charge to each window's end over the voltage swept in it
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

vvdd VDD 0 1.2
vvss VSS 0 0
vrise AR 0 pwl({{a_rise}})
vfall AF 0 pwl({{a_fall}})
xrise YR AR VDD VSS sg13g2_inv_1
xfall YF AF VDD VSS sg13g2_inv_1
crise YR 0 64.8f
cfall YF 0 64.8f

.control
tran 0.25p {{stop}} 0 0.25p
meas tran q_rise_whole integ i(vrise) from={{start}} to={{rise_whole}}
meas tran q_rise_eighty integ i(vrise) from={{start}} to={{rise_eighty}}
meas tran q_rise_half integ i(vrise) from={{start}} to={{rise_half}}
meas tran q_fall_whole integ i(vfall) from={{start}} to={{fall_whole}}
meas tran q_fall_eighty integ i(vfall) from={{start}} to={{fall_eighty}}
meas tran q_fall_half integ i(vfall) from={{start}} to={{fall_half}}
meas tran v_rise find v(YR) at={{rise_whole}}
meas tran v_fall find v(YF) at={{fall_whole}}
.endc
.end
