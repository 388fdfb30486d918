* kelt arc {{cell}} {{input}} to {{output}}
.lib cornerMOSlv.lib {{section}}
.include sg13g2_stdcell.spice
.temp {{temperature}}
.param vdd={{vdd}} tfull=1e-12 load=1e-15 input_start=0 input_end=0{{side_parameters}}{{precharge_parameter}}

vvdd VDD 0 {vdd}
vvss VSS 0 0
{{side_sources}}
vin {{input}} 0 pwl(0 {input_start} {{waveform}})
xdut {{ports}} {{cell}}
cload {{output}} 0 {load}
{{precharge}}
.control
{{points}}
.endc
.end
