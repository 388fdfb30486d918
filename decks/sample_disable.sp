* kelt sigma {{cell}} disable, {{sample}}
.lib cornerMOSlv.lib {{section}}
{{netlist}}
{{seed_option}}
.temp {{temperature}}
.param vdd={{vdd}} tfull=1e-12 hold=0 {{levels}}

vvdd VDD 0 {vdd}
vvss VSS 0 0
{{sources}}
xdut {{ports}} {{cell}}
vhold {{output}} 0 {hold}
.control
{{points}}
.endc
.end
