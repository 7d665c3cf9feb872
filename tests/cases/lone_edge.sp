* aldrift lone single-edge deck of @cell, the kit subcircuit or an aged one, one input edge of our driver waveform from its operating point
.lib cornerMOSlv.lib mos_tt
.include @netlist
.temp 25

vdd vdd 0 1.2
vss vss 0 0
vin in 0 pwl(@points)
@sides
x1 @ports @cell
cload out 0 @load

.tran @step @stop
.meas tran delay trig v(in) val=0.6 @input_edge=1 targ v(out) val=0.6 @output_edge=@crossing
.meas tran slew trig v(out) val=@slew_from @output_edge=@crossing targ v(out) val=@slew_to @output_edge=@crossing
.meas tran charge integ i(vin) from=0 to=@stop
.end
