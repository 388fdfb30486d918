* second simulation of sg13g2_nand3b_1 B to Y at slew 0.3294 ns and load 0.039 pF
* B is driven by the library's waveform and, on a second pair of instances, by a straight ramp of
* the same slew.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

vvdd VDD 0 1.2
vvss VSS 0 0
va_n A_N 0 0
vc C 0 1.2
vfall BF 0 pwl({{b_fall}})
vrise BR 0 pwl({{b_rise}})
vramp_fall RF 0 pwl({{ramp_fall}})
vramp_rise RR 0 pwl({{ramp_rise}})
xfall YR A_N BF C VDD VSS sg13g2_nand3b_1
xrise YF A_N BR C VDD VSS sg13g2_nand3b_1
xramp_fall YRR A_N RF C VDD VSS sg13g2_nand3b_1
xramp_rise YRF A_N RR C VDD VSS sg13g2_nand3b_1
cloadr YR 0 39f
cloadf YF 0 39f
cramp_loadr YRR 0 39f
cramp_loadf YRF 0 39f

.control
tran 0.1p 2n 0 0.1p
meas tran rise_delay trig v(BF) val=0.6 fall=1 targ v(YR) val=0.6 rise=1
meas tran fall_delay trig v(BR) val=0.6 rise=1 targ v(YF) val=0.6 fall=1
meas tran ramp_rise_delay trig v(RF) val=0.6 fall=1 targ v(YRR) val=0.6 rise=1
meas tran ramp_fall_delay trig v(RR) val=0.6 rise=1 targ v(YRF) val=0.6 fall=1
.endc
.end
