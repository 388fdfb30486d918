* the driver current of sg13g2_ebufn_2 from 1 to Z at two pairs of TE_B edges 1.2 ps of slew apart
* pair a has slews 0.0804 and 0.0816 ns, pair b 0.1344 and 0.1356 ns
* Each pair is driven from 20 ps once by the library's waveform and once by a straight ramp.
* Z is held at 90% of the swing, and the current is taken as a share of its value at 20 ps.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

vvdd VDD 0 1.2
vvss VSS 0 0
vhigh AH 0 1.2
va1 TA1 0 pwl({{te_a1}})
va2 TA2 0 pwl({{te_a2}})
vb1 TB1 0 pwl({{te_b1}})
vb2 TB2 0 pwl({{te_b2}})
vramp_a1 RA1 0 pwl({{ramp_a1}})
vramp_a2 RA2 0 pwl({{ramp_a2}})
vramp_b1 RB1 0 pwl({{ramp_b1}})
vramp_b2 RB2 0 pwl({{ramp_b2}})
xa1 ZA1 AH TA1 VDD VSS sg13g2_ebufn_2
xa2 ZA2 AH TA2 VDD VSS sg13g2_ebufn_2
xb1 ZB1 AH TB1 VDD VSS sg13g2_ebufn_2
xb2 ZB2 AH TB2 VDD VSS sg13g2_ebufn_2
xramp_a1 ZRA1 AH RA1 VDD VSS sg13g2_ebufn_2
xramp_a2 ZRA2 AH RA2 VDD VSS sg13g2_ebufn_2
xramp_b1 ZRB1 AH RB1 VDD VSS sg13g2_ebufn_2
xramp_b2 ZRB2 AH RB2 VDD VSS sg13g2_ebufn_2
vholda1 ZA1 0 1.08
vholda2 ZA2 0 1.08
vholdb1 ZB1 0 1.08
vholdb2 ZB2 0 1.08
vhold_ramp_a1 ZRA1 0 1.08
vhold_ramp_a2 ZRA2 0 1.08
vhold_ramp_b1 ZRB1 0 1.08
vhold_ramp_b2 ZRB2 0 1.08

.control
tran 0.1p 600p 0 0.1p
meas tran start_a1 find i(vholda1) at=20p
meas tran start_a2 find i(vholda2) at=20p
meas tran start_b1 find i(vholdb1) at=20p
meas tran start_b2 find i(vholdb2) at=20p
meas tran ramp_start_a1 find i(vhold_ramp_a1) at=20p
meas tran ramp_start_a2 find i(vhold_ramp_a2) at=20p
meas tran ramp_start_b1 find i(vhold_ramp_b1) at=20p
meas tran ramp_start_b2 find i(vhold_ramp_b2) at=20p
let share_a1 = i(vholda1) / start_a1
let share_a2 = i(vholda2) / start_a2
let share_b1 = i(vholdb1) / start_b1
let share_b2 = i(vholdb2) / start_b2
let ramp_share_a1 = i(vhold_ramp_a1) / ramp_start_a1
let ramp_share_a2 = i(vhold_ramp_a2) / ramp_start_a2
let ramp_share_b1 = i(vhold_ramp_b1) / ramp_start_b1
let ramp_share_b2 = i(vhold_ramp_b2) / ramp_start_b2
meas tran first_tenth_a1 trig v(TA1) val=0.6 rise=1 targ share_a1 val=0.1 fall=1
meas tran first_tenth_a2 trig v(TA2) val=0.6 rise=1 targ share_a2 val=0.1 fall=1
meas tran first_fifth_a1 trig v(TA1) val=0.6 rise=1 targ share_a1 val=0.2 fall=1
meas tran first_fifth_a2 trig v(TA2) val=0.6 rise=1 targ share_a2 val=0.2 fall=1
meas tran last_tenth_b1 trig v(TB1) val=0.6 rise=1 targ share_b1 val=0.1 fall=LAST
meas tran last_tenth_b2 trig v(TB2) val=0.6 rise=1 targ share_b2 val=0.1 fall=LAST
meas tran last_fifth_b1 trig v(TB1) val=0.6 rise=1 targ share_b1 val=0.2 fall=LAST
meas tran last_fifth_b2 trig v(TB2) val=0.6 rise=1 targ share_b2 val=0.2 fall=LAST
meas tran ramp_first_tenth_a1 trig v(RA1) val=0.6 rise=1 targ ramp_share_a1 val=0.1 fall=1
meas tran ramp_first_tenth_a2 trig v(RA2) val=0.6 rise=1 targ ramp_share_a2 val=0.1 fall=1
meas tran ramp_first_fifth_a1 trig v(RA1) val=0.6 rise=1 targ ramp_share_a1 val=0.2 fall=1
meas tran ramp_first_fifth_a2 trig v(RA2) val=0.6 rise=1 targ ramp_share_a2 val=0.2 fall=1
meas tran ramp_last_tenth_b1 trig v(RB1) val=0.6 rise=1 targ ramp_share_b1 val=0.1 fall=LAST
meas tran ramp_last_tenth_b2 trig v(RB2) val=0.6 rise=1 targ ramp_share_b2 val=0.1 fall=LAST
meas tran ramp_last_fifth_b1 trig v(RB1) val=0.6 rise=1 targ ramp_share_b1 val=0.2 fall=LAST
meas tran ramp_last_fifth_b2 trig v(RB2) val=0.6 rise=1 targ ramp_share_b2 val=0.2 fall=LAST
.endc
.end
