* the driver current of sg13g2_ebufn_2 from 1 to Z at two pairs of TE_B ramps 2 ps apart
* pair a has slews 0.0804 and 0.0816 ns, pair b 0.1344 and 0.1356 ns
* Z is held at 90% of the swing, and the current is taken as a share of its value at 20 ps.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

vvdd VDD 0 1.2
vvss VSS 0 0
vhigh AH 0 1.2
va1 TA1 0 pwl(0 0 20p 0 154p 1.2)
va2 TA2 0 pwl(0 0 20p 0 156p 1.2)
vb1 TB1 0 pwl(0 0 20p 0 244p 1.2)
vb2 TB2 0 pwl(0 0 20p 0 246p 1.2)
xa1 ZA1 AH TA1 VDD VSS sg13g2_ebufn_2
xa2 ZA2 AH TA2 VDD VSS sg13g2_ebufn_2
xb1 ZB1 AH TB1 VDD VSS sg13g2_ebufn_2
xb2 ZB2 AH TB2 VDD VSS sg13g2_ebufn_2
vholda1 ZA1 0 1.08
vholda2 ZA2 0 1.08
vholdb1 ZB1 0 1.08
vholdb2 ZB2 0 1.08

.control
tran 0.1p 600p 0 0.1p
meas tran start_a1 find i(vholda1) at=20p
meas tran start_a2 find i(vholda2) at=20p
meas tran start_b1 find i(vholdb1) at=20p
meas tran start_b2 find i(vholdb2) at=20p
let share_a1 = i(vholda1) / start_a1
let share_a2 = i(vholda2) / start_a2
let share_b1 = i(vholdb1) / start_b1
let share_b2 = i(vholdb2) / start_b2
meas tran first_tenth_a1 trig v(TA1) val=0.6 rise=1 targ share_a1 val=0.1 fall=1
meas tran first_tenth_a2 trig v(TA2) val=0.6 rise=1 targ share_a2 val=0.1 fall=1
meas tran first_fifth_a1 trig v(TA1) val=0.6 rise=1 targ share_a1 val=0.2 fall=1
meas tran first_fifth_a2 trig v(TA2) val=0.6 rise=1 targ share_a2 val=0.2 fall=1
meas tran last_tenth_b1 trig v(TB1) val=0.6 rise=1 targ share_b1 val=0.1 fall=LAST
meas tran last_tenth_b2 trig v(TB2) val=0.6 rise=1 targ share_b2 val=0.1 fall=LAST
meas tran last_fifth_b1 trig v(TB1) val=0.6 rise=1 targ share_b1 val=0.2 fall=LAST
meas tran last_fifth_b2 trig v(TB2) val=0.6 rise=1 targ share_b2 val=0.2 fall=LAST
.endc
.end
