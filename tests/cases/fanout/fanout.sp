* aldrift fanout deck: a22oi_1 driving nand3_1 A pins at transistor level, one rising and one falling edge of our driver waveform
.lib cornerMOSlv.lib mos_tt
.include @netlist
.temp 25

vdd vdd 0 1.2
vss vss 0 0
vin a 0 pwl(@input)

* ports Y A1 A2 B1 B2 VDD VSS, with A2 high and B1, B2 low
xu0 n a vdd vss vss vdd vss sg13g2_a22oi_1
@receivers

.tran @step @stop 0 @step

* u0 from a
.meas tran u0_fall trig v(a) val=0.6 rise=1 targ v(n) val=0.6 fall=1
.meas tran u0_rise trig v(a) val=0.6 fall=1 targ v(n) val=0.6 rise=1
.meas tran n_slew_fall trig v(n) val=0.96 fall=1 targ v(n) val=0.24 fall=1
.meas tran n_slew_rise trig v(n) val=0.24 rise=1 targ v(n) val=0.96 rise=1

* path a to y1
.meas tran path_rise trig v(a) val=0.6 rise=1 targ v(y1) val=0.6 rise=1
.meas tran path_fall trig v(a) val=0.6 fall=1 targ v(y1) val=0.6 fall=1

* u1 from n
.meas tran u1_rise trig v(n) val=0.6 fall=1 targ v(y1) val=0.6 rise=1
.meas tran u1_fall trig v(n) val=0.6 rise=1 targ v(y1) val=0.6 fall=1
.end
