* kelt capacitance {{cell}} {{pin}}
.lib cornerMOSlv.lib {{section}}
.include sg13g2_stdcell.spice
.temp {{temperature}}
.param vdd={{vdd}}

vvdd VDD 0 {vdd}
vvss VSS 0 0
{{side_sources}}
vin {{pin}} 0 pwl(0 0 {{edges}})
xdut {{ports}} {{cell}}
cload {{output}} 0 {{load}}

.control
tran {{step}} {{stop}} 0 {{step}}
meas tran q_rise integ i(vin) from={{rise_start}} to={{rise_end}}
meas tran q_fall integ i(vin) from={{fall_start}} to={{fall_end}}
meas tran rise_slew_end when v({{pin}})={{rise_slew_level}} rise=1
meas tran rise_delay_end when v({{pin}})={{rise_delay_level}} rise=1
meas tran fall_slew_end when v({{pin}})={{fall_slew_level}} fall=1
meas tran fall_delay_end when v({{pin}})={{fall_delay_level}} fall=1
meas tran q_rise_slew integ i(vin) from={{rise_start}} to=$&rise_slew_end
meas tran q_rise_delay integ i(vin) from={{rise_start}} to=$&rise_delay_end
meas tran q_fall_slew integ i(vin) from={{fall_start}} to=$&fall_slew_end
meas tran q_fall_delay integ i(vin) from={{fall_start}} to=$&fall_delay_end
meas tran v_after_rise find v({{output}}) at={{fall_start}}
meas tran v_after_fall find v({{output}}) at={{fall_settled}}
destroy all
.endc
.end
