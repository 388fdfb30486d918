* second simulation of the disable arc of sg13g2_ebufn_2 at slew 0.0966 ns
* Z is pulled through a resistor that the test fills in to the hold level of each table, and the
* delay runs until Z's offset from that level has fallen to 20% of the offset before the edge.
* TE_B is driven by the library's waveform.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

vvdd VDD 0 1.2
vvss VSS 0 0
vlow AL 0 0
vhigh AH 0 1.2
vte TE_B 0 pwl({{te_rise}})
xzero ZR AL TE_B VDD VSS sg13g2_ebufn_2
xone ZF AH TE_B VDD VSS sg13g2_ebufn_2
rzero ZR HR {{pull}}
rone ZF HF {{pull}}
vholdr HR 0 0.12
vholdf HF 0 1.08

.control
tran 0.05p 600p 0 0.05p
meas tran offset_zero find v(ZR) at=99p
meas tran offset_one find v(ZF) at=99p
let share_zero = (v(ZR) - 0.12) / (offset_zero - 0.12)
let share_one = (v(ZF) - 1.08) / (offset_one - 1.08)
meas tran zero_to_z trig v(TE_B) val=0.6 rise=1 targ share_zero val=0.2 fall=LAST
meas tran one_to_z trig v(TE_B) val=0.6 rise=1 targ share_one val=0.2 fall=LAST
.endc
.end
