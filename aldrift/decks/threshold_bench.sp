* aldrift threshold bench @model at @corner: constant current at |Vds| = @vds V
.lib cornerMOSlv.lib @section
.temp @temp

vd d 0 @vds
vg g 0 0
x1 d g 0 0 @model @params

.control
set noaskquit
dc vg 0 @stop @step
let current = abs(i(vd))
meas dc vth find v(g) when current=@criterion
echo POINT 0 $&vth
quit
.endc
.end
