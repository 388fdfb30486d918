* kelt truth table {{cell}}
.lib cornerMOSlv.lib {{section}}
.include sg13g2_stdcell.spice
.temp {{temperature}}
.param vdd={{vdd}} {{input_parameters}}

vvdd VDD 0 {vdd}
vvss VSS 0 0
{{input_sources}}
xdut {{ports}} {{cell}}
{{float_probes}}

.control
{{states}}
.endc
.end
