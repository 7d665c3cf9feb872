* aldrift aged netlist of @cell: each transistor gate sits behind a DC source of its threshold shift (V)
@subcircuit
