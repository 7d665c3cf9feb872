* aldrift driver waveform bench, a ramp through two @driver at @corner
.lib cornerMOSlv.lib @section
.temp @temp

@subcircuit

vdd vdd 0 @vdd
vss vss 0 0
vramp ramp 0 pulse(0 0 0 1e-12 1e-12 1 2)
x1 @first @aged_name
x2 @second @aged_name
cload pin 0 1f

.control
set noaskquit
@setup
@points
quit
.endc
.end
