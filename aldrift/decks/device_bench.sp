* aldrift single device bench @model @method at @corner
.lib cornerMOSlv.lib @section
.temp @temp

vd d 0 @vds
vg g 0 0
@device

.control
set noaskquit
@points
quit
.endc
.end
