* sg13g2_ebufn_2 at slew 0.25 ns and a total net capacitance of 0.05 pF
* The external capacitor is the net less Z's own capacitance of the edge, which the test fills in.
* A and TE_B are driven by the library's waveform from 100 ps.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

.model release sw vt=0.5 vh=0.1 ron=10 roff=1e12
vvdd VDD 0 1.2
vvss VSS 0 0
vlow AL 0 0
vhigh AH 0 1.2
vtlow TL 0 0
vopen OPEN 0 pwl(0 1 9p 1 10p 0)
varise AR 0 pwl({{a_rise}})
vafall AF 0 pwl({{a_fall}})
vtfall TF 0 pwl({{te_fall}})
xa_rise ZAR AR TL VDD VSS sg13g2_ebufn_2
xa_fall ZAF AF TL VDD VSS sg13g2_ebufn_2
xen_rise ZER AH TF VDD VSS sg13g2_ebufn_2
xen_fall ZEF AL TF VDD VSS sg13g2_ebufn_2
car ZAR 0 {{external_rise}}
caf ZAF 0 {{external_fall}}
cer ZER 0 {{external_rise}}
cef ZEF 0 {{external_fall}}
ser ZER 0 OPEN 0 release
sef ZEF VDD OPEN 0 release

.control
tran 0.1p 2n 0 0.1p
meas tran a_cell_rise trig v(AR) val=0.6 rise=1 targ v(ZAR) val=0.6 rise=1
meas tran a_cell_fall trig v(AF) val=0.6 fall=1 targ v(ZAF) val=0.6 fall=1
meas tran a_rise_transition trig v(ZAR) val=0.24 rise=1 targ v(ZAR) val=0.96 rise=1
meas tran a_fall_transition trig v(ZAF) val=0.96 fall=1 targ v(ZAF) val=0.24 fall=1
meas tran enable_cell_rise trig v(TF) val=0.6 fall=1 targ v(ZER) val=0.6 rise=1
meas tran enable_cell_fall trig v(TF) val=0.6 fall=1 targ v(ZEF) val=0.6 fall=1
meas tran enable_rise_transition trig v(ZER) val=0.24 rise=1 targ v(ZER) val=0.96 rise=1
meas tran enable_fall_transition trig v(ZEF) val=0.96 fall=1 targ v(ZEF) val=0.24 fall=1
.endc
.end
