* aldrift ring bench @design at @corner
.lib cornerMOSlv.lib @section
.temp @temp

@subcircuits

vdd vdd 0 @vdd
vss vss 0 0
@instances
@loads

* Start-up kick: every ring net starts from .ic at the level its driver would hold, except the
* first stage's input, which starts low whatever the last stage drives, so exactly one stage
* starts against its input. The nets are released at time zero.
.ic @levels

.control
set noaskquit
@setup
@samples
quit
.endc
.end
