* aldrift edge shape deck, sg13g2_nand3_1 A from an ideal PWL source with B and C high, at tt
.lib cornerMOSlv.lib mos_tt
.include @netlist
.temp 25

vdd vdd 0 1.2
vss vss 0 0
vb b 0 1.2
vc c 0 1.2
va a 0 pwl(@points)
* ports Y A B C VDD VSS
x1 y a b c vdd vss sg13g2_nand3_1
cload y 0 @load

.control
set noaskquit
@control
quit
.endc
.end
