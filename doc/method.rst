Method
======

We characterise each cell on the kit's own transistor netlist in ngspice, with a threshold shift on every transistor, and fit a surrogate of delay and slew over input slew, load and those shifts. The Liberty tables are the surrogate evaluated on a grid. Every number comes from our own runs. The kit's Liberty is read only for its header, its cell structure (pins, functions, arcs, `when`, `sdf_cond`, max_capacitance) and its index grid, and as the reference that signoff compares our fresh tables with.

Threshold shift
---------------

The compiled PSP model has no ``delvto``, so the builder places a DC source in series with each transistor gate. A positive shift always weakens the device.

.. list-table::
   :header-rows: 1

   * - device
     - source card
     - inner gate
   * - NMOS
     - ``V<dev> g_<dev> <gate> dc -dvth``
     - gate minus the shift
   * - PMOS
     - ``V<dev> g_<dev> <gate> dc +dvth``
     - gate plus the shift

The rest of the kit's subcircuit is kept as it is. Note that the kit's ``w`` is the total width over all fingers, so the gate area of a device is w·l·m.

The sign is tested against a second simulation. A lone sg13_lv_nmos and a lone sg13_lv_pmos are shifted by 50 mV through the builder's source, and their drain current must equal, within 0.5 %, that of the same device whose applied gate voltage is moved by 50 mV instead (tests/test_gate_source.py).

Arc bench
---------

An arc is one related pin of one output in one side state. Its side states are taken from the cell's function: every assignment of the other inputs under which the output depends on the pin. sg13g2_nand3_1 has three arcs and sg13g2_a22oi_1 has twelve.

The characterisation conditions are these, and the hold-out and the no-speed-up check share them.

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - input edge
     - a straight ramp from 0 to 100 % of the supply over slew/0.6, starting at 20 ps, since the kit's slews are measured from 20 to 80 %
   * - side inputs
     - held at 0 V or the supply for the whole run
   * - load
     - one capacitor on the output
   * - start state
     - each output edge is its own transient, started from the DC operating point of its initial input levels
   * - delay
     - input crossing 50 % to output crossing 50 %, the kit's input and output thresholds
   * - slew
     - output between 20 and 80 %, the kit's slew thresholds, with the 1.0 slew derate of its header
   * - end of a run
     - the output 5 % of the supply past its last slew threshold (below 15 % or above 85 %) and the input past its own 50 % crossing
   * - maximum time step
     - the larger of a 400th of the ramp and a 50th of the expected output edge, held to at most a twelfth of the ramp and 50 ps, with a floor of 0.5 ps
   * - expected output edge
     - 2.2·R·(load + 5 fF), with R the arc's own output resistance for that edge

Each edge starts from the operating point because a Liberty table carries no history, and this is the one start that needs none. When both edges shared one transient, the second edge started from the charge that the first had left on internal nodes. In sg13g2_a22oi_1 the PMOS mid node net3 is cut off from VDD before an A1 or A2 output rise, and its leftover charge moved the light-load rise by up to 6 % in cell_rise and 9 % in rise_transition. A ring does carry history, and the ring study measures what that costs.

The run ends through an ngspice ``stop when`` breakpoint once both conditions hold, so nothing after the last measured crossing is simulated. The time limit of ``tran`` is only a bound (the ramp, ten expected output edges and 0.5 ns). An edge that has not crossed by then fails its measurement.

The output resistance R of each arc and edge comes from a probe session before the main one. It drives the fastest ramp of the kit's grid into the cell's largest load and takes R as the 20 to 80 % slew over ln(4) times that load. The probe itself runs with R = 20 kohm. R sizes the step and the time limit, never a table value. For nand3_1 it measured about 2.9 kohm rising and 5.7 kohm falling, where the first slice had assumed 8 kohm for every cell.

The step rule was set against runs at a sixteenth of the step. A fiftieth of the ramp measured slews 1.7 % long for a slow ramp into a light load, and a 250th still left 0.18 % at 2.5 ns into 1 fF. Without the twelfth of the ramp, a 52.8 ps ramp into 91 fF ran at 33.7 ps steps and cell_rise came out 0.72 % low. With the rule above, six points across the box agree with the finer step within 0.1 % (tests/test_time_step.py).

One ngspice session serves one cell at one corner. Its ``.control`` block visits every point with ``alter`` on the load, the side inputs and every gate source, then runs the two transients, each with its own ``alter`` of the active input and its own breakpoint, and prints one line per point. A measurement that fails prints −1 and the point is recorded as failed. The fit refuses an arc with a failed training point, and the hold-out gate fails on a failed check point. Each session runs in its own folder under build/runs, with the kit's ``.spiceinit`` and one thread.

Results are cached in build/cache by the SHA-256 of the deck text, the ngspice version and the names of the kit's model files. A cached result is used only under an equal key.

Sampling and fit
----------------

The points of an arc are:

.. list-table::
   :header-rows: 1

   * - set
     - points
     - used for
   * - Latin hypercube over the whole box
     - 640
     - fit
   * - Latin hypercube over slews from the third-last grid slew up and loads up to the second grid load
     - 160
     - fit
   * - the kit grid at zero shift
     - 49
     - fit
   * - Latin hypercube of another seed
     - 40
     - hold-out
   * - fresh points between grid lines, the last interval of both axes included
     - 8
     - hold-out

Slew and load are sampled on a log scale over the kit's first to last index, and every device shift over −40 to +120 mV until the ageing engine sets the box from the ageing file. A call of the surrogate outside its box raises an error that names the coordinate and, for a shift, the device.

Each of the four targets (cell_rise, cell_fall, rise_transition, fall_transition) is fitted by a Gaussian process with an anisotropic Matérn kernel (ν = 2.5) in the unit cube. Slews are fitted in logarithm. A delay is fitted as the logarithm of delay plus half the ramp, which is the output crossing time measured from the start of the input ramp. The delay itself nears zero and can go negative for a slow ramp into a light load, where its logarithm could not be fitted. The kernel is tuned on a seeded subset of 300 points and then conditioned on all of them.

The extra hypercube at slow ramps and light loads is there because that corner needs the finest fit. There the delay is a few per cent of the crossing time, so a 5 % error in delay is a fraction of a per cent of what the model fits.

Hold-out gate
-------------

``aldrift verify`` compares the surrogate with the direct ngspice runs of the hold-out points, which the fit never uses. For every arc and target the worst error must be at most 5 % or 2 ps, whichever is larger. The gate fails the build when a cell in the written library misses it, or when a cell that misses it is not on signoff/pending. A cell that misses is left out of the written library. The worst errors are in reports/accuracy.md and the misses in reports/misses.csv.

Liberty
-------

The header (units, thresholds, slew derate, operating conditions) and every cell's pins, functions, related_pin, timing_sense, timing_type, ``when``, ``sdf_cond`` and max_capacitance are copied from the kit's Liberty of the corner. The tables are ours.

Each kit timing group is written from the side states that its ``when`` allows. Every table takes the greatest value over those states at each entry, on its own, so a group with several states need not take its delay and its slew from the same state. In sg13g2_a22oi_1 the A2 group without ``when`` falls slowest with B1 and B2 low, but its fall_transition is slowest with B2 high, where net1 hangs on the output through the B2 device, by up to 23 % at light loads. A group with no ``when`` takes every state.

The grid starts as the kit's and gains interval midpoints wherever bilinear interpolation misses the surrogate by more than 0.5 % (or 0.1 ps for small values) on any side state's table. The refinement runs on each state's own tables because the slowest-state table has a crease where two states cross, which no grid resolves. Between points an interpolated crease lies above the true slowest delay.

Input capacitance is charge over swing, measured by ngspice in every side state of the pin and averaged over the states. The input ramps over a 0.1 ns slew into a 1 fF output load, each edge from its operating point, and the charge is integrated over the whole run. The rising and falling edge give rise_capacitance and fall_capacitance, and capacitance is their mean.
