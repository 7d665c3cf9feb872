* aldrift edge shape deck, sg13g2_nand3_1 A driven by a ramp through two sg13g2_inv_1 with B and C high, at tt
.lib cornerMOSlv.lib mos_tt
.include @netlist
.temp 25

vdd vdd 0 1.2
vss vss 0 0
vb b 0 1.2
vc c 0 1.2
vramp ramp 0 pwl(@points)
* ports Y A VDD VSS
x1 mid ramp vdd vss sg13g2_inv_1
x2 a mid vdd vss sg13g2_inv_1
cpin a 0 @pin_load
* ports Y A B C VDD VSS
x3 y a b c vdd vss sg13g2_nand3_1
cload y 0 @load

.control
set noaskquit
@control
quit
.endc
.end
