* second simulation of an input capacitance: each edge of the library's waveform on its own
* instance of the cell, the charge to each window's end over the voltage swept in it
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

vvdd VDD 0 1.2
vvss VSS 0 0
{{sides}}
vrise PR 0 pwl({{pin_rise}})
vfall PF 0 pwl({{pin_fall}})
{{instances}}
crise OR 0 {{load}}
cfall OF 0 {{load}}

.control
tran 0.25p {{stop}} 0 0.25p
meas tran q_rise_whole integ i(vrise) from={{start}} to={{rise_whole}}
meas tran q_rise_eighty integ i(vrise) from={{start}} to={{rise_eighty}}
meas tran q_rise_half integ i(vrise) from={{start}} to={{rise_half}}
meas tran q_fall_whole integ i(vfall) from={{start}} to={{fall_whole}}
meas tran q_fall_eighty integ i(vfall) from={{start}} to={{fall_eighty}}
meas tran q_fall_half integ i(vfall) from={{start}} to={{fall_half}}
meas tran v_rise find v(OR) at={{settled}}
meas tran v_fall find v(OF) at={{settled}}
.endc
.end
