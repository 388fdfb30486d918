* kelt chain {{chain}}, input {{edge}}
.lib cornerMOSlv.lib {{section}}
.include sg13g2_stdcell.spice
{{seed_option}}
.temp {{temperature}}
.param vdd={{vdd}} tfull=1e-12

vvdd VDD 0 {vdd}
vvss VSS 0 0
vin in 0 pwl(0 {{input_start}} {{waveform}})
{{instances}}
{{wires}}
.control
{{points}}
.endc
.end
