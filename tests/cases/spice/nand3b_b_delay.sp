* second simulation of sg13g2_nand3b_1 B to Y at slew 0.3294 ns and load 0.039 pF
* B is driven by the library's waveform.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

vvdd VDD 0 1.2
vvss VSS 0 0
va_n A_N 0 0
vc C 0 1.2
vfall BF 0 pwl({{b_fall}})
vrise BR 0 pwl({{b_rise}})
xfall YR A_N BF C VDD VSS sg13g2_nand3b_1
xrise YF A_N BR C VDD VSS sg13g2_nand3b_1
cloadr YR 0 39f
cloadf YF 0 39f

.control
tran 0.1p 2n 0 0.1p
meas tran rise_delay trig v(BF) val=0.6 fall=1 targ v(YR) val=0.6 rise=1
meas tran fall_delay trig v(BR) val=0.6 rise=1 targ v(YF) val=0.6 fall=1
.endc
.end
