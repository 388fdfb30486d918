* second simulation of the enable arc of sg13g2_ebufn_2 into an external 1 fF
* Z is precharged to the opposite rail through a switch that opens at 10 ps, and TE_B falls from
* 100 ps at slew 0.0186 ns (fast) and 1.263 ns (slow) as the library's waveform.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

.model release sw vt=0.5 vh=0.1 ron=10 roff=1e12
vvdd VDD 0 1.2
vvss VSS 0 0
vlow AL 0 0
vhigh AH 0 1.2
vopen OPEN 0 pwl(0 1 9p 1 10p 0)
vfast TF 0 pwl({{te_fast}})
vslow TS 0 pwl({{te_slow}})
xrise_fast ZRF AH TF VDD VSS sg13g2_ebufn_2
xfall_fast ZFF AL TF VDD VSS sg13g2_ebufn_2
xrise_slow ZRS AH TS VDD VSS sg13g2_ebufn_2
xfall_slow ZFS AL TS VDD VSS sg13g2_ebufn_2
crf ZRF 0 1f
cff ZFF 0 1f
crs ZRS 0 1f
cfs ZFS 0 1f
srf ZRF 0 OPEN 0 release
sff ZFF VDD OPEN 0 release
srs ZRS 0 OPEN 0 release
sfs ZFS VDD OPEN 0 release

.control
tran 0.2p 2.6n 0 0.2p
meas tran start_rise find v(ZRS) at=99p
meas tran start_fall find v(ZFS) at=99p
meas tran rise_fast trig v(TF) val=0.6 fall=1 targ v(ZRF) val=0.6 rise=1
meas tran fall_fast trig v(TF) val=0.6 fall=1 targ v(ZFF) val=0.6 fall=1
meas tran rise_slow trig v(TS) val=0.6 fall=1 targ v(ZRS) val=0.6 rise=1
meas tran fall_slow trig v(TS) val=0.6 fall=1 targ v(ZFS) val=0.6 fall=1
.endc
.end
