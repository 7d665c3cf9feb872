* aldrift ring split @name at @corner
.lib cornerMOSlv.lib @section
.temp @temp

@subcircuits

vdd vdd 0 @vdd
vss vss 0 0
vplay @input 0 pwl(
@points
+ )
@instances
@loads

.control
set noaskquit
@run
quit
.endc
.end
