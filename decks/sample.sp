* kelt sigma {{cell}}, {{sample}}
.lib cornerMOSlv.lib {{section}}
{{netlist}}
{{seed_option}}
.temp {{temperature}}
.param vdd={{vdd}} tfull=1e-12 load=1e-15 {{levels}}

vvdd VDD 0 {vdd}
vvss VSS 0 0
{{sources}}
xdut {{ports}} {{cell}}
cload {{output}} 0 {load}
.control
{{points}}
.endc
.end
