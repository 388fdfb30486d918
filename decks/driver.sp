* kelt driver waveform {{cell}} {{input}} to {{output}}
.lib cornerMOSlv.lib {{section}}
.include sg13g2_stdcell.spice
.temp {{temperature}}
.param vdd={{vdd}} tfull=1e-12 load=1e-15 input_start=0 input_end=0

vvdd VDD 0 {vdd}
vvss VSS 0 0
vin {{input}} 0 pwl(0 {input_start} {{ramp_start}} {input_start} '{{ramp_start}}+tfull' {input_end})
xdut {{ports}} {{cell}}
cload {{output}} 0 {load}
.control
{{points}}
.endc
.end
