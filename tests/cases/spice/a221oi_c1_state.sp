* second simulation of sg13g2_a221oi_1 C1 to Y with A1, A2, B1 and B2 low at slew 0.0966 ns and
* load 0.0066 pF. C1 is driven by the library's waveform.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

vvdd VDD 0 1.2
vvss VSS 0 0
vlow LO 0 0
vfall CF 0 pwl({{c1_fall}})
vrise CR 0 pwl({{c1_rise}})

xrise YR LO LO LO LO CF VDD VSS sg13g2_a221oi_1
xfall YF LO LO LO LO CR VDD VSS sg13g2_a221oi_1
cr YR 0 6.6f
cf YF 0 6.6f

.control
tran 0.1p 1n 0 0.1p
meas tran rise_delay trig v(CF) val=0.6 fall=1 targ v(YR) val=0.6 rise=1
meas tran fall_delay trig v(CR) val=0.6 rise=1 targ v(YF) val=0.6 fall=1
.endc
.end
