* aldrift arc bench @cell at @corner
.lib cornerMOSlv.lib @section
.temp @temp

@subcircuit

vdd vdd 0 @vdd
vss vss 0 0
@sources
x1 @ports @aged_name
cload @output 0 1f

.control
set noaskquit
@points
quit
.endc
.end
