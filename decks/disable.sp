* kelt disable {{cell}} {{input}} to {{output}}, {{edge}} tables
.lib cornerMOSlv.lib {{section}}
.include sg13g2_stdcell.spice
.temp {{temperature}}
.param vdd={{vdd}} tfull=1e-12

vvdd VDD 0 {vdd}
vvss VSS 0 0
{{side_sources}}
vin {{input}} 0 pwl(0 {{input_start}} {{waveform}})
xdut {{ports}} {{cell}}
vhold {{output}} 0 {{hold}}

.control
{{points}}
.endc
.end
