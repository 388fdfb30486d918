* second simulation of sg13g2_inv_1 A to Y under local variation, one sample: .option seed
* fixes the sample's draws. A rises by the library's waveform at slew 0.9519 ns into 0.0648 pF.
.lib cornerMOSlv.lib mos_tt_mismatch
.include sg13g2_stdcell.spice
.option seed={{seed}}
.temp 25

vvdd VDD 0 1.2
vvss VSS 0 0
va A 0 pwl({{a_rise}})

x1 Y A VDD VSS sg13g2_inv_1
cy Y 0 64.8f

.control
tran 2p 5n 0 2p
meas tran input when v(A)=0.6 rise=1
meas tran output when v(Y)=0.6 fall=1
meas tran upper when v(Y)=0.96 fall=1
meas tran lower when v(Y)=0.24 fall=1
.endc
.end
