* second simulation of sg13g2_a221oi_1 A1 to Y over its three side states at slew 0.3294 ns and load 0.0648 pF
* A1 is driven by the library's waveform.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

vvdd VDD 0 1.2
vvss VSS 0 0
vhigh HI 0 1.2
vlow LO 0 0
vfall AF 0 pwl({{a1_fall}})
vrise AR 0 pwl({{a1_rise}})

* B1 and B2 low, B2 high, B1 high, with A2 high and C1 low
xrise00 YR00 AF HI LO LO LO VDD VSS sg13g2_a221oi_1
xrise01 YR01 AF HI LO HI LO VDD VSS sg13g2_a221oi_1
xrise10 YR10 AF HI HI LO LO VDD VSS sg13g2_a221oi_1
xfall00 YF00 AR HI LO LO LO VDD VSS sg13g2_a221oi_1
xfall01 YF01 AR HI LO HI LO VDD VSS sg13g2_a221oi_1
xfall10 YF10 AR HI HI LO LO VDD VSS sg13g2_a221oi_1
cr00 YR00 0 64.8f
cr01 YR01 0 64.8f
cr10 YR10 0 64.8f
cf00 YF00 0 64.8f
cf01 YF01 0 64.8f
cf10 YF10 0 64.8f

.control
tran 0.1p 1.5n 0 0.1p
meas tran rise_00 trig v(AF) val=0.6 fall=1 targ v(YR00) val=0.6 rise=1
meas tran rise_01 trig v(AF) val=0.6 fall=1 targ v(YR01) val=0.6 rise=1
meas tran rise_10 trig v(AF) val=0.6 fall=1 targ v(YR10) val=0.6 rise=1
meas tran fall_00 trig v(AR) val=0.6 rise=1 targ v(YF00) val=0.6 fall=1
meas tran fall_01 trig v(AR) val=0.6 rise=1 targ v(YF01) val=0.6 fall=1
meas tran fall_10 trig v(AR) val=0.6 rise=1 targ v(YF10) val=0.6 fall=1
.endc
.end
