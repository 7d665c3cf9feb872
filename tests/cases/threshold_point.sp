* one operating point of a lone device at a given gate voltage, for the threshold check
.lib cornerMOSlv.lib mos_tt
.temp 25

vd d 0 @vds
vg g 0 @vgs
x1 d g 0 0 @model @params

.control
set noaskquit
op
let current = abs(i(vd))
echo POINT 0 $&current
quit
.endc
.end
