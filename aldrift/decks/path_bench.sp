* aldrift path bench @design at @corner
.lib cornerMOSlv.lib @section
.temp @temp

@subcircuits

vdd vdd 0 @vdd
vss vss 0 0
@source
@instances
@loads

.control
set noaskquit
set wr_singlescale
set wr_vecnames
@runs
quit
.endc
.end
