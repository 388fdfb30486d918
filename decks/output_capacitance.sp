* kelt capacitance {{cell}} {{pin}} with the driver off
.lib cornerMOSlv.lib {{section}}
.include sg13g2_stdcell.spice
.temp {{temperature}}
.param vdd={{vdd}}

vvdd VDD 0 {vdd}
vvss VSS 0 0
{{side_sources}}
vin {{pin}} 0 pwl(0 0 {{edges}})
xdut {{ports}} {{cell}}

.control
tran {{step}} {{stop}} 0 {{step}}
meas tran q_rise integ i(vin) from={{rise_start}} to={{fall_start}}
meas tran q_fall integ i(vin) from={{fall_start}} to={{stop}}
destroy all
.endc
.end
