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

An arc is one related pin of one output in one side state. Its side states are taken from the cell's function: every assignment of the other inputs under which the output depends on the pin, and the sense of the arc is the sense in that state. sg13g2_nand3_1 has three arcs and sg13g2_a22oi_1 has twelve. sg13g2_xnor2_1 has four, since A is positive unate with B high and negative unate with B low, and B the same with A. sg13g2_mux2_1 has six: A0 and A1 in both states of the other data pin, and S positive unate with A0 low and A1 high and negative unate the other way round.

Only the cell's pins are driven. The internal nets of a two-stage cell (net1 of sg13g2_xnor2_1, Sb and net6 of sg13g2_mux2_1) start each edge from the same DC operating point as every other node.

The characterisation conditions are these, and the hold-out and the no-speed-up check share them.

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - input edge
     - our driver waveform (below), the nearest row of its table scaled so that its 20 to 80 % time is the slew, starting at 20 ps, as a PWL source of 12 points
   * - ideal edge
     - a slew of 0 (and any edge that would last under 0.25 ps) is the fastest row scaled to last 0.25 ps
   * - side inputs
     - held at 0 V or the supply for the whole run
   * - load
     - one capacitor on the output
   * - start state
     - each output edge is its own transient, started from the DC operating point of its initial input levels
   * - delay
     - input crossing 50 % to the output's last crossing of 50 %, the kit's input and output thresholds
   * - slew
     - output between its last crossings of 20 and 80 %, the kit's slew thresholds, with the 1.0 slew derate of its header
   * - end of a run
     - the output 5 % of the supply past its last slew threshold (below 15 % or above 85 %) and the input past its own 50 % crossing
   * - maximum time step
     - the larger of a 400th of the ramp and a 50th of the expected output edge, held to at most 50 ps and to the larger of a twelfth of the ramp and a 200th of the expected output edge, with a floor of 0.5 ps. The ramp here is slew/0.6, the straight ramp of the same 20 to 80 % time
   * - truncation error
     - ngspice's defaults (reltol 1e-3, chgtol 1e-14, trtol 7), except for an output edge behind an internal stage whose step the ramp term sets, which runs with reltol 1e-5, chgtol 1e-20 and trtol 0.5
   * - expected output edge
     - 2.2·R·(load + 5 fF), with R the arc's own output resistance for that edge

Each edge starts from the operating point because a Liberty table carries no history, and this is the one start that needs none. When both edges shared one transient, the second edge started from the charge that the first had left on internal nodes. In sg13g2_a22oi_1 the PMOS mid node net3 is cut off from VDD before an A1 or A2 output rise, and its leftover charge moved the light-load rise by up to 6 % in cell_rise and 9 % in rise_transition. A ring does carry history, and the ring study measures what that costs.

Every output crossing is the last one before the run ends. A fast edge into a two-stage cell couples a bump onto the output ahead of the real edge, through the input's own devices whose drains sit on the output. In sg13g2_xnor2_1, B rising from an ideal edge with A high lifts Y to 0.38 V at no load before net1 has fallen, and the first crossing of 20 % would have given a rise_transition of 63 ps where the edge itself takes 18 ps. The bump stays below 50 %, so the delay is not affected, and above about 4 ps of input slew it no longer reaches 20 %, far below the kit's first index of 18.6 ps. In a single-stage cell the coupling pushes the output beyond the rail that it starts from, so the first and the last crossing are the same.

The run ends through an ngspice ``stop when`` breakpoint once both conditions hold, so nothing after the last measured crossing is simulated. The time limit of ``tran`` is only a bound (the input edge, ten expected output edges and 0.5 ns). An edge that has not crossed by then fails its measurement.

The output resistance R of each arc and edge comes from a probe session before the main one. It drives the kit's fastest slew, on our driver waveform, into the cell's largest load and takes R as the 20 to 80 % slew over ln(4) times that load. The probe itself runs with R = 20 kohm. R sizes the step and the time limit, never a table value. For nand3_1 it measured about 2.9 kohm rising and 5.7 kohm falling, where the first slice had assumed 8 kohm for every cell.

The ideal edge was planned as a 1 ps ramp, but on nand3_1 A at 6.6 fF its rising output came out 0.26 ps slower than with a 0.25 ps ramp, where 0.1 ps was allowed. The fastest driver row scaled to last 0.25 ps agrees with the same row scaled to 0.0625 ps within 0.1 ps on both edges (tests/test_sdf_timing.py), so it is the ideal edge.

The step rule was set against runs at a sixteenth of the step. A fiftieth of the ramp measured slews 1.7 % long for a slow ramp into a light load, and a 250th still left 0.18 % at 2.5 ns into 1 fF. Without the twelfth of the ramp, a 52.8 ps ramp into 91 fF ran at 33.7 ps steps and cell_rise came out 0.72 % low. With the rule above, six points across the box agree with the finer step within 0.1 % (tests/test_time_step.py).

On the straight ramp the twelfth of the ramp held for the whole run. Our driver waveform is a PWL of 12 points, and at each of them ngspice drops to first order and cuts its next step to a tenth of the smaller of the last step and the gap to the next point, then lets it at most double per point. Each segment of the edge therefore gets four to six time points whatever the maximum step, and the largest step inside the 20 to 80 % part of an 18.6 ps edge is 3.4 to 4.1 ps under the new cap against the old 2.58 ps. A fast edge into a heavy load had spent most of its steps on an output edge a hundred times longer than its ramp (an ideal edge into 300 fF took 3,562 to 6,975 time points at the 0.5 ps floor, against about 300 now). The cap is therefore the larger of the ramp's twelfth and a 200th of the expected output edge. On 12 points of fast slews into loads above 20 fF, drawn from the training sets of sg13g2_nand3_1, sg13g2_a22oi_1 and sg13g2_mux2_1, a run took 0.43 s under the old cap and 0.10 to 0.17 s under the new one. At 14 points per arc over every arc of those three cells (the six of the test above, the 52.8 ps case, and ideal and fast edges into 39 to 300 fF), the new step agrees with a sixteenth of itself within 0.087 % on every value (sg13g2_a22oi_1 B1 with A1 high, A2 low and B2 high), and each arc's worst figure is the old rule's, because it lies at a slow ramp into 1 fF, where the change leaves the step alone. The 21 arcs took 122 s under the old rule and 56 s under the new one. A second set of about 1,340 points over all eight cells, at slews up to 155 ps (above about 168 ps the rule no longer changes the step), loads around the crossover and the top, bottom and corners of the shift box, gave at most 0.033 % against a sixteenth of the new step (sg13g2_mux2_1 S with A0 low and A1 high, an ideal edge into 300 fF at the lowest shifts of the box), where the old rule gave at most 0.003 % on the same points, and 0.151 s a run against 0.608 s. A 100th of the output edge would miss at that point (0.142 %), and with no cap on the output edge's side it moves by 0.46 %. The drive probe runs on the same rule, so its step grew from 2.58 ps to the 50 ps maximum and every measured output resistance moved by at most 1.3 ohm (0.04 %). The pin charge runs keep their 5.28 ps step.

Behind an internal stage the output edge no longer follows the ramp. The first stage turns slowly, but the output stage still switches in about 20 ps, so a 400th of a 2.5 ns ramp (10.4 ps) is far too coarse for it. sg13g2_mux2_1 S with A0 high and A1 low, at 2.5074 ns into no load, gave a rise_transition of 22.42 ps against 19.92 ps at a sixteenth of the step, and 25.65 against 23.81 ps at the kit's grid corner of 1 fF. ngspice's default truncation error control did not shorten the step at that edge. Lowering chgtol alone changed nothing, while reltol 1e-5, chgtol 1e-20 and trtol 0.5 together brought the error down to 0.07 %. A step that followed the output edge alone was accurate but doubled the cost of a mux2_1 point (0.53 s against 0.26 s). The tight tolerance of the table above puts the fine steps at the output edge only, at 0.29 s a point. The edges that take it are those where an internal stage switches on the way to the output (every arc of sg13g2_mux2_1, and sg13g2_xnor2_1 A with B high and B with A high) and the ramp term sets the step, and the deck restores the defaults after each of them. Over eight points per arc across the box at 30 mV shifts, both cells then agree with a sixteenth of the step within 0.071 %.

One ngspice session serves one cell at one corner. Its ``.control`` block visits every point with ``alter`` on the load, the side inputs and every gate source, then runs the two transients, each with its own ``alter`` of the active input and its own breakpoint, and prints one line per point. A measurement that fails prints −1 and the point is recorded as failed. The fit refuses an arc with a failed training point, and the hold-out gate fails on a failed check point. Each session runs in its own folder under build/runs, with the kit's ``.spiceinit`` and one thread.

Results are cached in build/cache by the SHA-256 of the deck text, the ngspice version and the names of the kit's model files. A cached result is used only under an equal key.

Input edge
----------

A gate never drives a pin with a straight ramp. Its output approaches the rail slowly, so at the same 20 to 80 % time it holds the next stage's pull-down or pull-up weaker for longer than a ramp does. Every bench that drives a cell input therefore uses our own driver waveform: the arc bench with its training, validation, drift pairs and hold-out, the no-speed-up check, the pin charge runs, the spread study and the lone deck of the tests.

The waveform is measured by ``aldrift waveform --corner tt``. A straight ramp drives sg13g2_inv_1, which drives a second sg13g2_inv_1 whose output is the pin, with a capacitor on the pin. For each slew of the table and each edge of the pin, the ramp's own 20 to 80 % time is the slew and the capacitor is searched until the pin's 20 to 80 % time equals the slew within 0.02 %. The pin is then recorded and each row holds the share of the swing already made (V/VDD for a rising pin, 1 − V/VDD for a falling one), clipped to 0 and 1 and made monotonic. The dip beyond the starting rail and the tail past 99.9 % are clipped, and the row's times are in ns from its first point. The table (aldrift/waveforms/tt.csv) is a generated file and is committed with its generator.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - slews of the table
     - the kit's index_1 and every interval midpoint, with the intervals below 0.18 ns split in quarters (17 rows from 18.6 ps to 2.5074 ns)
   * - points per row
     - 12, the shares 0, 0.2, 0.5, 0.8 and 1 of every row and seven more, placed one at a time where the piecewise-linear playback misses the recorded pin most, in share and between the shares 0.1 and 0.9 also in time
   * - row of a slew
     - the nearest row, the lower one on a tie, as signoff takes it
   * - scaling
     - the row's times are scaled so that its 20 to 80 % time is the slew, and the edge starts at 20 ps
   * - ideal edge
     - the fastest row scaled to last 0.25 ps

The Liberty states the same waveform, so that every reader simulates the edge that we characterised with. The header holds one ``normalized_driver_waveform`` group per edge (``aldrift_rise`` and ``aldrift_fall``) on an ``lu_table_template`` whose variable_1 is input_net_transition and variable_2 normalized_voltage, and every input pin names them with ``driver_waveform_rise`` and ``driver_waveform_fall``. Each written library is read back after it is written, and a pin that names a missing group, or a row whose times do not rise, stops the build. signoff's ``[models] waveform`` key is left out, since it would replace both groups with one shape mirrored for both edges.

Below 0.18 ns the shape of the chain still changes with its slew, which is why those rows are closer. At every between-point of the kit's grid (the mean of two neighbouring index_1 values, where signoff simulates between points) the table has a row, and taking the next row up or down instead moves no delay of sg13g2_nand3_1 A or sg13g2_mux2_1 A0 at 4.9 and 129.6 fF by more than 0.5 % (tests/test_waveform_rows.py). The largest move is 0.46 %, nand3_1 cell_rise at 57.6 ps and 4.9 fF on the row at 38.1 ps. With rows only at the midpoints, the row at 38.1 ps moved a mux2_1 cell_fall by 0.61 %.

The change from the straight ramp was measured at two points of sg13g2_nand3_1 A with B and C high (tests/test_edge_shape.py). The chain is the pin driven by two sg13g2_inv_1 with the nand3_1 attached and the chain's capacitor searched so that the pin's 20 to 80 % time is the slew. Playback is the chain's recorded pin driven from an ideal source. Values are in ps, with the error against the kit's shipped table.

.. list-table::
   :header-rows: 1

   * - point
     - input edge
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - 174 ps, 39 fF
     - straight ramp
     - 198.04 (−8.44 %)
     - 326.24 (−6.19 %)
     - 171.82 (−8.30 %)
     - 334.99 (−1.87 %)
   * -
     - chain
     - 216.60 (+0.14 %)
     - 350.10 (+0.67 %)
     - 188.83 (+0.78 %)
     - 345.43 (+1.19 %)
   * -
     - playback of the chain
     - 216.60 (+0.14 %)
     - 350.10 (+0.67 %)
     - 188.83 (+0.78 %)
     - 345.43 (+1.19 %)
   * -
     - our table's row
     - 216.89 (+0.27 %)
     - 351.02 (+0.93 %)
     - 188.74 (+0.73 %)
     - 345.86 (+1.32 %)
   * -
     - kit
     - 216.30
     - 347.77
     - 187.37
     - 341.37
   * - 329.4 ps, 64.8 fF
     - straight ramp
     - 336.99 (−8.55 %)
     - 536.39 (−6.85 %)
     - 282.34 (−10.38 %)
     - 537.76 (−3.43 %)
   * -
     - chain
     - 367.59 (−0.25 %)
     - 579.35 (+0.61 %)
     - 314.78 (−0.09 %)
     - 561.66 (+0.86 %)
   * -
     - playback of the chain
     - 367.59 (−0.25 %)
     - 579.35 (+0.61 %)
     - 314.78 (−0.09 %)
     - 561.66 (+0.86 %)
   * -
     - our table's row
     - 368.59 (+0.02 %)
     - 580.97 (+0.89 %)
     - 314.87 (−0.06 %)
     - 563.52 (+1.19 %)
   * -
     - kit
     - 368.50
     - 575.86
     - 315.05
     - 556.89

The playback gives the chain's own delay within 0.0004 ps, so the receiver's Miller charge is carried by the shape of the pin and nothing is lost by driving it from an ideal source. Our row was recorded on a capacitor alone, without a receiver, and still comes within 0.28 % of the chain on every delay. The kit's tables agree with the gate-shaped edge at both points and not with the ramp.

Each PWL point is a breakpoint, and ngspice shortens the step after each one, so the number of points was chosen from the cost of a run against its error. The table below gives, for three cells at every arc, six slews (the kit's first, second and last, and three between) and three loads at zero shift, the seconds per run and the worst error of any of the four values against a playback of 201 points per row (reports/driver_points_tt.md, from ``aldrift waveform --corner tt --study 12,16,20,24 --jobs 2`` with the tt build running beside it).

.. list-table::
   :header-rows: 1

   * - cell
     - points per row
     - s per run
     - worst error
     - worst at slews to 330 ps
   * - sg13g2_nand3_1
     - dense (201)
     - 0.7903
     - 0.000 % (0.000 ps)
     - 0.000 %
   * - sg13g2_nand3_1
     - 12
     - 0.1644
     - 3.739 % (12.490 ps)
     - 1.147 %
   * - sg13g2_nand3_1
     - 16
     - 0.1591
     - 2.060 % (7.710 ps)
     - 1.058 %
   * - sg13g2_nand3_1
     - 20
     - 0.1861
     - 1.214 % (4.590 ps)
     - 0.335 %
   * - sg13g2_nand3_1
     - 24
     - 0.1870
     - 1.209 % (3.214 ps)
     - 0.301 %
   * - sg13g2_a22oi_1
     - dense (201)
     - 1.0026
     - 0.000 % (0.000 ps)
     - 0.000 %
   * - sg13g2_a22oi_1
     - 12
     - 0.1964
     - 3.878 % (11.810 ps)
     - 1.330 %
   * - sg13g2_a22oi_1
     - 16
     - 0.2121
     - 2.072 % (8.370 ps)
     - 0.825 %
   * - sg13g2_a22oi_1
     - 20
     - 0.2186
     - 1.479 % (4.460 ps)
     - 0.355 %
   * - sg13g2_a22oi_1
     - 24
     - 0.2143
     - 1.350 % (3.123 ps)
     - 0.311 %
   * - sg13g2_mux2_1
     - dense (201)
     - 1.8030
     - 0.000 % (0.000 ps)
     - 0.000 %
   * - sg13g2_mux2_1
     - 12
     - 0.3921
     - 3.111 % (12.830 ps)
     - 0.668 %
   * - sg13g2_mux2_1
     - 16
     - 0.4135
     - 1.795 % (8.200 ps)
     - 0.329 %
   * - sg13g2_mux2_1
     - 20
     - 0.4556
     - 0.954 % (3.340 ps)
     - 0.250 %
   * - sg13g2_mux2_1
     - 24
     - 0.4602
     - 0.860 % (3.200 ps)
     - 0.151 %

The errors are largest for a slow edge into a light load, where the receiver switches at one input level and an error in the time that the input reaches it is an error in delay. We take 12 points, about a fifth of the dense playback's cost. Twenty points would hold the slews up to 330 ps within 0.36 % of the dense playback, where 12 leave 1.33 %, at 11 to 16 % more seconds per run, and CI's build has no room for that today. Note that signoff plays back the same 12 points from the Liberty, so this error separates our edge from a denser record of the chain, never our tables from signoff's runs.

With the new edge the step rule above still holds: six points of sg13g2_nand3_1 across the box agree with a sixteenth of the step within 0.1 %, and so do eight points of sg13g2_buf_8 from an ideal edge to 2.5074 ns and from no load to 2.4 pF, with 20 mV on every device (worst 0.082 %, rise_transition from an ideal edge into no load). Its output stage sits behind net1, but only its two no-load points at 0.33 and 2.5 ns take the tight tolerance, since into 0.52 pF and more a fiftieth of its output edge already sets the step (tests/test_time_step.py).

Sampling and fit
----------------

Each arc is trained in rounds, and all arcs of a cell that are still training share one ngspice session per round. Round 0 holds the points that carry the most:

.. list-table::
   :header-rows: 1

   * - set
     - points per arc
     - kind in the point file
   * - the kit grid at zero shift
     - 49
     - grid
   * - the ideal edge at every grid load and at zero load, and every grid slew at zero load, at zero shift
     - 15
     - edge
   * - the kit grid at the mean shifts of the last aged corner (ten years), and every other grid line of both axes, corners included, at the other aged corners (one and three years)
     - 49 + 2 × 16
     - corner
   * - a Latin hypercube over the whole box
     - 60
     - seed
   * - a Latin hypercube over the face of zero load (slew and every shift)
     - 30
     - seed
   * - a Latin hypercube over the slow box (slews from the third-last grid slew up, loads up to the second grid load)
     - 40
     - seed

Every round fits each arc that is still training and scores a validation set of its own seed (a new seed for every arc and round): 25 hypercube points over the box, 15 in the slow box, and 3 points of slew and load at each aged state, each with a fresh twin at the same slew and load. The score of a point is its worst error over the four targets as a share of its limit, 5 % of the magnitude of the measured value or 2 ps, whichever is larger. The score of a pair is its worst drift error (aged minus fresh) as a share of the drift bound below. An arc stops when the worst score of a round is at most half its limit. Otherwise 4 points are drawn around each of its 5 worst validation points, from a normal distribution of 0.1 in the unit cube, 4 more pairs around the pair with the worst drift where that is over half its bound, and the validation set joins training for the next round. Without the pairs no round ever aimed at the drift, and sg13g2_o21ai_1 B1 (A1=1, A2=1) stopped in round 1 at 0.38 of its limit with a drift 0.37 ps off at a point where ngspice drifted 0.014 ps (design review row 39). The predictive spread of the model plays no part, because with the kernel held it does not depend on the measured values (design review row 17).

An arc also stops when its next round would take it past 700 training and validation points, which allows it five rounds. An arc that stops there with its worst validation point over the limit is left out of the library and stands on signoff/pending with that error. The cap bounds the build time. At 0.2 s a point, an arc of sg13g2_a22oi_1 at the cap with its 72 hold-out points costs about 150 s of ngspice, so its 12 arcs would hold one of two workers for 30 minutes, where the goal for the whole tt build is 15.

The cap was 600 points, with 2 validation pairs at each aged state, until the rebuild on the driver waveform. With those, sg13g2_mux2_1 A0 with A1 low and S low stopped at the cap at 1.03 of its limit, and A0 with A1 high and S low met its rounds but missed the drift bound at a hold-out pair (cell_rise drift 0.492 ps off against 0.445 ps). Both were read on the hold-out of seeds 70919 and 88463, so that hold-out has now informed a choice, and the hold-out moved to new seeds (below).

The aged corners share a direction in the shift space (every PMOS at one shift and every NMOS at another, growing with time), so the full grid at ten years and the sparser grids at one and three years hold the drift between grid lines. With only the four slew and load corners at each aged state, the surrogate's drift missed the simulated one by up to 5.8 ps at 2.34 ns and 197 fF on sg13g2_nand3_1 A, where a quarter of the drift or 0.1 % of the value allowed 1.1 ps (design review row 35).

Slew is sampled on log(slew + 5 ps) and load on log(load + 1 fF), each from zero to the kit's last index, so the box holds an ideal edge and a bare output port. Both occur in a design whose SDC sets no input transition or no load. The kit's first index (18.6 ps and 1 fF) lies at 25 % of the slew axis and 12 % of the load axis. The shift of each device is sampled linearly over its own range in the box of the ageing engine (below). A call of the surrogate outside its box raises an error that names the coordinate and, for a shift, the device.

Each of the four targets (cell_rise, cell_fall, rise_transition, fall_transition) is fitted by a Gaussian process with an anisotropic Matérn kernel (ν = 2.5) in the unit cube. Slews are fitted in logarithm. A delay is fitted as the logarithm of delay plus half the straight ramp of the same slew (slew/1.2), which is close to the output crossing time measured from the start of the input edge and stays positive. The delay itself nears zero and can go negative for a slow edge into a light load, where its logarithm could not be fitted. The kernel of each target is tuned once, in the first round, on a seeded subset of at most 300 points, and then held while later rounds only condition the model on more points. The final model is conditioned on every training point and the last validation set. BLAS runs on one thread per worker.

The face of zero load has points of its own because a bare output gives the smallest values beside the tightest limit, and a Gaussian process is weakest at the edge of its box. Added to the training of a finished build, 30 such points took sg13g2_nand3_1 A fall_transition from 1.06 to 0.81 of its limit on the hold-out, and sg13g2_a22oi_1 B2 cell_fall (A1=1, A2=0, B1=1) from 1.09 to 0.59. The slow box has points of its own in round 0 and in every validation set because that corner needs the finest fit. There the delay is a few per cent of the crossing time, so a 5 % error in delay is a fraction of a per cent of what the model fits. On sg13g2_a22oi_1 B2 with A1=1, A2=0 and B1=1, at 1.47 ns into 0.04 fF and shifts near the box edges, cell_fall is 39.3 ps against a crossing time of 1.26 ns, and a run with 20 seed and 10 validation points there per round missed it by 7.4 ps.

The hold-out of each arc is drawn apart and never reaches a round or a fit: 40 hypercube points, 8 fresh points between grid lines (the diagonal of interval midpoints and the far corners, so the last interval of both axes is included), and 4 points of slew and load at each aged state, each with a fresh twin at the same slew and load. It runs in a session of its own after the last round, so that its seeds do not change the training decks. The counts and sets above were chosen while reading the misses of an earlier hold-out (seeds 61843 and 74219), and the design review table names the points that decided them. The hold-out was then drawn from seeds 70919 (plus the arc number) and 88463 (the aged points), until their results decided the cap and the validation pairs above. The hold-out of the build is now drawn from seeds picked after that (40127 plus the arc number, and 93241 for the aged points), and nothing has been changed after its results were read.

Ageing
------

The ageing engine turns a stress profile into a threshold shift per device with the defect-centric model. The number of charged defects in a device is Poisson with mean N_T, each defect shifts the threshold by an exponential amount of mean η, and the time-zero mismatch adds a Gaussian of σVT. The parameters are read from an ageing file whose origin must be ``team`` (tests/cases/ageing.toml, which cites the basis of each value). For a device with gate area a = w·l·m, gate net probability p and stress time t:

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - stressed fraction
     - 1 − p for a PMOS (NBTI, gate low) and p for an NMOS (PBTI, gate high)
   * - N_T
     - A·V_ov^γ·(fraction·t)^n·a/a_ref, with V_ov the stress supply less \|Vth0\| and A taken per device type
   * - η
     - η_ref·a_ref/a
   * - mean shift
     - N_T·η
   * - σVT
     - A_VT/√(2·a)

The mean shift does not depend on the area, but its spread does, because a small device holds fewer defects that each move it further. The model has no temperature term, and the stress of a device depends on its gate net alone, so a PMOS in a series stack ages as if its source sat at VDD. Both simplifications overstate the drift.

The probability of an input pin comes from the stress profile, which must state a default probability or the word ``none``. A net with no probability of its own and no default is an error that names it. The probability of a net inside a cell follows from the cell's logic with independent inputs, found by switch-level resolution of the transistor netlist over every input vector. In sg13g2_buf_8, for example, net1 is high with probability 1 − p(A).

Vth0 is found per device type and geometry by the constant-current method. A DC sweep of the lone device at \|V_DS\| = 50 mV in 1 mV steps finds the gate voltage where the drain current reaches 100 nA·W/L, with W the total width w·m. The sweep is cached like every other run. At tt it gives 0.456 V for sg13_lv_nmos and 0.450 V for sg13_lv_pmos at the slice's geometries.

The Monte Carlo draws, per device, a Poisson count with mean N_T, the sum of that many exponential shifts of mean η (a gamma variate whose shape is the count), and a Gaussian time-zero shift, from numpy's default generator seeded by the profile. CI uses the profile's 100 samples.

The box of shifts that the surrogate is fitted over is set per device from the ageing file and the library profile. It runs from the 1e-6 quantile of the time-zero Gaussian to the 1 − 1e-6 quantile of the defect part plus the Gaussian, at stressed fraction 1, the longest stress time and the supply of the profile. The upper quantile comes from the compound Poisson density e^(−N−y/η)·√(N/(η·y))·I₁(2√(N·y/η)) beside its atom e^(−N) at zero, integrated against the Gaussian tail. A draw outside the box raises an error that names the device. A profile with a higher supply or a longer time than the library profile can draw outside the box, and such a profile needs a box of its own.

An aged corner is its process corner with every device at the mean shift of the corner's stress time, with probability 0.5 on every input pin. The aged Liberty holds the surrogate's tables at those shifts on a grid refined as for the fresh library, and keeps the fresh pin capacitances. At zero stress time every mean shift is exactly zero, so the library written there equals the fresh one. The aged netlist of each cell (build/netlists/CORNER/CELL.sp) is the kit subcircuit under its own name with the gate sources fixed at the same shifts, and signoff simulates the aged library against it.

Ten years move these delays by less than 3 % at the centre of the grid, which is inside the 5 % that signoff holds every table to, so a library that left out the ageing would still pass there. The drift is therefore a gate of its own (below). A lone-deck test also compares one grid point of sg13g2_nand3_1 (A to Y, 0.174 ns, 64.8 fF) with two ngspice runs, on the aged netlist and on the kit netlist (tests/test_aged_drift.py). The rising drift is 6.6 ps there and the falling one 1.5 ps.

Hold-out gate
-------------

``aldrift verify`` compares the surrogate with the direct ngspice runs of the hold-out points, which no round and no fit sees. For every arc and target the worst error must be at most 5 % of the magnitude of the measured value or 2 ps, whichever is larger. A delay can be negative inside the box (a slow ramp into no load), and it is scored the same way.

Drift gate
----------

The drift is the aged value less the fresh one at the same slew and load. It is judged at the written aged states only, because random shifts of both signs cancel and leave drifts near zero that no fit can meet to a fraction of a picosecond. The bound is a quarter of the simulated drift, 0.3 ps or 0.1 % of the aged value, whichever is largest, for each of the four targets. It is applied twice:

.. list-table::
   :header-rows: 1

   * - what is judged
     - modelled drift
     - simulated drift
   * - the surrogate
     - the surrogate at a hold-out point of an aged state less the surrogate at its fresh twin
     - the same difference of the two ngspice runs
   * - the written libraries
     - the aged table entry less the fresh one, at every kit grid point that training ran at that aged state
     - the aged and fresh training runs there, each the slowest of the side states that the timing group allows

The second check reads the written Liberty files, so an aged library written at zero shift or at twice the drift fails even where the surrogate is right. The mean shifts of one, three and ten years differ by only 19 to 21 %, so a library written at the neighbouring stress time is off by a sixth of the drift, which a quarter of the drift lets through. The aged entries at the same grid points are therefore also held to their own aged runs within 0.3 ps or 0.1 % of the value, which the fit meets with a margin of about eight (sg13g2_nand3_1, worst 0.12 of that bound).

A cell that misses the hold-out gate or the surrogate's drift, one of whose arcs stopped at the training cap over its limit, or one of whose training points failed in ngspice, is left out of the written libraries, and the gate fails the build unless it stands on signoff/pending at the fresh corner and at every aged corner. A miss of the libraries' drift fails the build. The worst errors are in reports/accuracy.md and every miss in reports/misses.csv.

Error histograms and misses
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``aldrift verify`` counts the errors behind each gate into fixed bins, writes the counts as tables in reports/accuracy.md and draws each histogram as a PNG under build/reports. The hold-out histogram takes every hold-out point, not only the worst of an arc, as its error over its limit for each of the four tables, and counts the points at zero shift apart from those with a shift. The drift histogram takes the rows of the drift tables, which are the worst pair of each arc and target of the surrogate and the worst grid point of each timing group, aged corner and target of the written libraries. Both count in tenths of the limit up to 1, with one bin above it. A bin holds its lower edge, and the bin up to 1 also holds 1, because an error equal to its limit passes.

The third histogram reads the arcs items in the report.json of ``signoff run signoff/aldrift.toml`` and of ``signoff run signoff/aldrift-aged.toml``, and counts (table_ps − ngspice_ps) / ngspice_ps in %, in bins from −5 to 5 % that are finer near zero, with an open bin at each end. Where ngspice_ps holds two values, they are the fastest and the slowest side state that the arc's ``when`` allows, and we take the slowest, because signoff holds a delay to it. signoff judges these items itself, so no limit of ours is applied and its verdicts stand. A report older than build/lib/tt/summary.json judged an earlier build and is not used, and a missing one is reported as not run. In CI signoff runs after ``aldrift verify``, so there accuracy.md says that signoff had not run on that build. A report that cannot be read, or whose arcs items lack a number, fails ``aldrift verify``.

reports/misses.csv lists every miss in its own row, with its source, arc, target, point, measured and predicted value, error, limit and unit. The sources are the hold-out, the surrogate's drift, the libraries' drift, the studies, the derate checks, the report_dcalc median, signoff's arcs items that signoff did not pass, an arc stopped at the training cap over its limit, a speed-up, and a check that could not run. A hold-out row is the worst point of its arc and target and gives how many of that arc's points are over the limit. When nothing missed, the file holds one row of source none that says so and names the signoff reports it read, so an empty file never stands for a pass.

Slow edge into no load
~~~~~~~~~~~~~~~~~~~~~~

A slow input into no load is where a delay can change sign, so tests/test_slow_edge.py also runs the arc bench there directly, at 2.5074 ns into no output capacitor, and scores the build's surrogate against it with the hold-out's own limit. On our driver waveform a fresh sg13g2_inv_1 does not go negative. Its cell_rise there is +68.65 ps, where a straight ramp had given about −156 ps (design review row 34). A shift that moves the switching point does make it negative: with XN0 at +60 mV and XP0 at −50 mV, cell_rise is −105.93 ps and the surrogate gives −104.79 ps, inside the limit on the magnitude.

With every device near the end of its range at once the surrogate misses, because the hold-out's hypercube seldom lands there (design review row 60). The worst case found for each cell stands in the test as a listed miss. sg13g2_a22oi_1 B2 cell_fall, for example, is 16.41 ps in ngspice against 2.25 ps from the surrogate, where 2 ps is allowed. Such shifts lie far outside the draws of the ageing engine, and the written tables evaluate the surrogate at zero shift and at the mean shifts only.

No speed-up
-----------

A positive shift weakens a device, so it must not make an arc faster when that device carries the current of a stage that switches. The stages of an arc are the output and every internal net that drives a gate. For each output edge, the level of every net before and after the input edge is found by switch-level resolution of the transistor netlist. A net is 1 when a chain of conducting PMOS reaches VDD and 0 when a chain of conducting NMOS reaches VSS, and the stages settle in turn, because an internal gate is known only once its own net is. A stage switches when its level after the edge differs from its level before. Its conducting stack is every device of the pulling type (PMOS for a rising net, NMOS for a falling one) that conducts at the final levels and lies on a chain of such devices from the net to its rail. The chain must not pass through the rail itself.

.. list-table::
   :header-rows: 1

   * - arc
     - output edge
     - switching stages
     - conducting stack
   * - sg13g2_xnor2_1 A with B high
     - rise
     - net1 falls, Y rises
     - XN0 and XN1 (net1), XP4 (Y)
   * - sg13g2_xnor2_1 A with B low
     - fall
     - Y falls
     - XN3 and XN2
   * - sg13g2_mux2_1 S with A0 high and A1 low
     - fall
     - Sb falls, net6 rises, X falls
     - XN0 (Sb), XP4 and XP3 (net6), XN5 (X)

In the direct sg13g2_xnor2_1 arc, when A falls with B low, the pull-up of net1 (XP0 and XP1) also conducts, but it reaches Y only through VDD, so it is not on the stack of Y.

The check adds 50 mV to one stack device at a time, or the top of that device's fitted box where it is lower (26 to 48 mV on the four devices of sg13g2_buf_8), at a 96.6 ps slew and 23.4 fF with every other shift at zero, and the output edge must not come out faster by more than 0.1 ps. ``aldrift verify`` runs it on the surrogate of every arc, and a test runs it on direct ngspice decks of sg13g2_nand3_1, sg13g2_a22oi_1, sg13g2_xnor2_1 and sg13g2_mux2_1. In ngspice the Sb stage of the positive sg13g2_mux2_1 S arc (A0 low, A1 high) moves the output edge by only 0.001 ps (XN0) and 0.002 ps (XP0), because net6 is pulled through the S devices while Sb switches a branch that is already off. Every other stack device of these two cells slows its edge by at least 1.7 ps.

Liberty
-------

The header (units, thresholds, slew derate, operating conditions) and every cell's pins, functions, related_pin, timing_sense, timing_type, ``when``, ``sdf_cond`` and max_capacitance are copied from the kit's Liberty of the corner. The tables are ours.

Each kit timing group is written from the side states that its ``when`` allows. Every table takes the greatest value over those states at each entry, on its own, so a group with several states need not take its delay and its slew from the same state. In sg13g2_a22oi_1 the A2 group without ``when`` falls slowest with B1 and B2 low, but its fall_transition is slowest with B2 high, where net1 hangs on the output through the B2 device, by up to 23 % at light loads. A group with no ``when`` takes every state. The non_unate group of sg13g2_xnor2_1 A, for example, holds in each table the slower of its B-high (positive unate) and B-low (negative unate) state at each entry. The kit's timing_sense of every group must equal the sense of the states that it allows, non_unate where both senses occur, or the build stops with an error that names the group.

The grid starts as the kit's and gains interval midpoints wherever bilinear interpolation misses the surrogate by more than 0.5 % (or 0.1 ps for small values) on any side state's table. The refinement runs on each state's own tables because the slowest-state table has a crease where two states cross, which no grid resolves. Between points an interpolated crease lies above the true slowest delay.

Input capacitance is charge over swing, measured by ngspice in every assignment of the other inputs, whether or not the output depends on the pin, and averaged over them. On a pin that has assignments outside its side states (every pin of sg13g2_nand3_1, but neither pin of sg13g2_xnor2_1) the mean therefore lies below the charge that the pin draws in a side state. The input is our driver waveform at a 0.1 ns slew, into a 1 fF output load, each edge from its operating point, and the charge is integrated over the whole run. The rising and falling edge give rise_capacitance and fall_capacitance, and capacitance is their mean.

Calculator
----------

The calculator times a gate-level design instance by instance, each at its own threshold shifts, and writes one SDF per stress time of a stress profile (``aldrift sdf``). The netlist is read through Yosys against our fresh Liberty, and the SDC through a Tcl interpreter that records its commands. Units are the library's, ns and pF.

.. list-table::
   :header-rows: 1

   * - item
     - rule
   * - SDC commands
     - create_clock, set_input_delay, set_output_delay, set_input_transition, set_load and set_case_analysis are recorded. get_ports, get_pins, get_clocks, all_inputs and all_outputs return the names they match, with * and ? as the only wildcards and a bus name matching each of its bits, as in OpenSTA. Any other command is an error that names it and its line.
   * - constants
     - a tie in the netlist or a set_case_analysis value, carried through every cell whose output it fixes. A case on a port or an output pin holds the whole net, and a case on an input pin holds that pin alone.
   * - side state
     - a constant pin fixes the side states of the other pins' arcs, and an arc from a constant pin never switches
   * - net probability
     - a constant first, then the profile's entry for the net, then the driver's logic with independent inputs (a constant input pin at its level), then the profile's default. A net in a loop has no driver logic to follow. A profile that names a net the design does not have is refused.
   * - instance shifts
     - the mean shift of every device at the stress time, from its gate net's probability as in the ageing engine
   * - load
     - the sum of the fanout pins' rise_capacitance (for a rising output) or fall_capacitance from our fresh Liberty, plus set_load on an output port. A bare output port with no set_load has 0 fF.
   * - input slew
     - set_input_transition, or an ideal edge (slew 0) where there is none, as OpenSTA assumes
   * - input arrival
     - set_input_delay from the clock's rising edge, or 0 where there is none
   * - output arrival
     - per edge the latest over every enabled arc of the input edge that the arc pairs with, plus that arc's delay, so a non-unate arc keeps both senses
   * - output slew
     - per edge the greatest over every enabled arc, taken apart from the latest arrival
   * - loop
     - every net of the loop starts from an ideal edge. The loop's instances are evaluated in rounds until no slew moves by more than 0.01 ps, for at most 100 rounds, and a loop that has not settled is an error naming its nets. A net in or after a loop has no arrival.

The slew is carried apart from the arrival because the latest input need not be the slowest one. When a nand input with a 250 ps slew switches first and another with a 30 ps slew switches later, the output takes its arrival from the second and its slew from the first, and the next stage is timed at that slower slew, as OpenSTA does.

The SDF is version 3.0 with TIMESCALE 1ps and one CELL per instance. For every pin pair it first gives a plain IOPATH (rise fall) with the slowest enabled side state, then one COND IOPATH for each kit timing group that has an ``sdf_cond``, with that text and the slowest enabled state that its ``when`` allows. A condition that a constant makes impossible takes the plain value, because OpenSTA cannot tell that the condition never holds and would otherwise time the arc at a state that never occurs. Instances of a hierarchical netlist are flattened with / between levels (sub/u1), as OpenSTA names them. OpenSTA matches COND against ``sdf_cond`` only, and a plain IOPATH read after a COND one overwrites it, so both the text and the order matter. Every file is computed before the first is written, so an error leaves no SDF behind. At zero stress time every shift is exactly zero and the SDF equals the fresh one.

tcl/sdf_check.tcl reads our Liberty, the netlist, the SDC and one SDF in OpenSTA, reports the annotation with report_annotated_delay and times the design with report_checks. The tests hold every written SDF of the test design and of a three-stage ring to no warning and every cell arc annotated.

Derate tables
-------------

A derate factor says how much slower a cell gets with age, as one number that OpenSTA can apply to a fresh library. A design takes late and early factors per instance and output edge, and the cell tables give one figure per cell.

``aldrift derate --verilog V --sdc S --profile P`` times the design with the calculator fresh and at each stress time of the profile, each instance at its own mean shifts, and writes one Tcl file per stress time. Both runs propagate slews, so the aged run carries the aged input slews. Each instance gets a late and an early factor for each output edge, the greatest and least aged over fresh delay (cell_rise for a rising output, cell_fall for a falling one) over its enabled arcs, at the instance's own slews, loads and pin probabilities. An arc that a tie or set_case_analysis disables sets no factor, and an instance with no enabled arc gets no line. A fresh delay on an enabled arc that is not positive is an error, because a slow edge into no load can give a negative delay and a ratio means nothing there. At zero stress time every factor must be exactly 1.

The factors go into four ``set_timing_derate -cell_delay`` lines per instance, late and early with ``-rise`` and with ``-fall``. In OpenSTA 3.1.0 these options select the edge at the arc's input, not its output. A derate of 2 on ``-rise -late`` doubles the delay of sg13g2_inv_1 from a rising input (80.16 to 160.33 ps, a falling output) and leaves its rising output alone, and it doubles the rising output of sg13g2_buf_8 (tests/cases/derate_edge). The factors of a rising output therefore go on the ``-fall`` lines of an inverting arc and on the ``-rise`` lines of a non-inverting one. An instance whose enabled arcs have both senses, such as sg13g2_xnor2_1 with B free, takes on each line the greatest or least over both output edges that its input edge starts. An input edge that no enabled arc starts gets no line, and the command lists it. OpenSTA reads every file written, and a warning fails the command.

``aldrift verify`` writes one table per cell at tt to reports/derate/CELL.csv, with a row per stress time and a column per probability from 0 to 1 in steps of 0.1. The 13 stress times are 0, every half decade from 1e3 to 1e7 s, and the library profile's one, three and ten years. An entry is the greatest aged over fresh surrogate delay over the cell's arcs (each side state on its own) and both edges, with every input at that probability and the internal nets following the cell's logic. It is taken at the centre of the kit's grid, the middle entry of index_1 and index_2 (the lower of the two middle ones for an even count), which is 0.3294 ns and 64.8 fF, or 518.4 fF for sg13g2_buf_8. Each surrogate row is predicted on its own, so zero shifts give exactly the fresh delay. Note that the entry is the value at the centre and not a bound elsewhere on the grid. sg13g2_inv_1 A rise at ten years and p 0.5 drifts by 1.2264 at 2.5074 ns and 1 fF, where its table gives 1.0255. ``aldrift derate --cells`` writes one late line per cell at p 0.5 from these tables (``[get_lib_cells {*/CELL}]``). A net held mostly low drifts more (sg13g2_xnor2_1 at ten years gives 1.0346 at p 0 and 1.0308 at p 0.5), so a design takes the per-instance file.

The tables are checked against the specification's no-speed-up invariant. For every arc and output edge of every cell at each stress time and probability, the mean shifts are applied to that arc and edge's conducting stack only, with every other device at zero, and the surrogate delay at the centre must not fall below the fresh delay by more than 0.1 ps, the allowance of the no-speed-up check. Each table entry must also stay at or above 1 − 0.1 ps over the fresh delay of the arc and edge that set it, and be exactly 1 at zero stress time. The stack check catches a sign error in one device type that the entry alone would miss, because the entry is set by the arc that ages most. An aged arc can still get faster through a device that does not conduct: sg13g2_inv_1 A fall at 2.5074 ns and 1 fF goes from 147.20 to 132.97 ps at ten years in ngspice, because the aged PMOS fights the falling output less. The early factors carry that.

One factor of a table was compared with the ratio of two arc-bench runs in ngspice at the centre, fresh and at the mean shifts, for the arc and edge that set it: sg13g2_nand3_1 A to Y rise at ten years and p 0.5 gives 1.025441 against 1.025436, within 0.2 %.

The six-cell path in reports/studies.md is timed by OpenSTA on the fresh Liberty alone and with its ten-year per-instance file. The fresh Liberty holds the slowest side state in groups without ``when`` and is already slower than the fresh SDF, so drift is compared with drift: the derated path less the Liberty alone, the ten-year SDF less the fresh SDF, and ngspice at ten years less fresh. This is a report figure and not a gate. At ten years the derated path drifts by 10.75 ps for a rising input and 12.16 ps for a falling one, the SDF by 9.93 and 11.73 ps and ngspice by 9.06 and 10.71 ps. A single factor over both output edges gave 15.71 and 14.84 ps, because u1 to u3 slow by about 3 % on their rising output and only 0.3 to 0.6 % on their falling one.

Kit median through report_dcalc
-------------------------------

We time a design of our own in OpenSTA twice, once with the kit's typical Liberty and once with our fresh tt Liberty, and compare every delay and slew that report_dcalc prints. The design (written into build/dcalc/ on every run) holds one instance of each of the eight cells at every pair of three input slews and three loads, 72 instances in all. Each slew and load is the geometric mean of two neighbouring points of the kit's own index for that cell, in its first, middle and last interval, rounded to four digits. The slews are 0.04239, 0.4594 and 1.78 ns, and the loads 4.837, 83.66 and 232.4 fF (13.68, 669.3 and 1859 fF for sg13g2_buf_8). Every input has its own port with set_input_transition, and the output port has set_load.

No side input is held by set_case_analysis. report_dcalc in OpenSTA 3.1.0 prints every arc set between two pins, each ``when`` group and the group without one, with the same values whatever the case analysis, even for an arc that a constant disables. It does not print the ``when``, so the script runs report_edges first, which names each set's condition in the same order. That order is checked twice: the edges of both reports must agree, and every table corner that report_dcalc prints must be the Liberty's own entry of that group, edge and table. The group without ``when`` stands for every sensitising state that no ``when`` names.

Our value is paired with the kit's by instance, pin pair, condition, edge and kind (delay or slew). A non-unate arc set has one table per output edge, and report_dcalc prints its lookup once for the rising and once for the falling input, so the two values make one pair (108 per library on the tt build). Two printed values of one lookup that differ fail the check. The error of a pair is \|ours − kit\| / \|kit\|, and ``aldrift verify`` holds the median of it at the specification's 25 % over every pair, over the delays, over the slews, and over the delays and the slews of each output edge. Any one over 25 % fails. The figures are held apart because one kind or one edge can hide behind the others in a joint median. A copy of our Liberty with every cell_rise and cell_fall value 30 % high gave 23.04 % over every pair, and one with every cell_fall value 30 % high gave 24.48 % over the delays; both now fail, on the delays and on the falling delays. The median over every pair always lies between those of the delays and the slews, so it never fails alone. A warning or error from OpenSTA, a time-out, an unparsed line, an arc set missing from either output or an unpaired value fails the check. Values are printed to seven digits, so every value down to 0.05 ps is read to 0.1 %. Note that the two libraries fill the group without ``when`` differently. The kit's is a copy of one of its ``when`` groups, and ours holds the slowest sensitising state at every point, so the largest differences are in those groups.

Ring and spread studies
-----------------------

The ring of the studies (tests/cases/ring) has eleven stages, six sg13g2_nand3_1 with B and C tied high and five sg13g2_a22oi_1 with A2 tied high and B1, B2 tied low, in turn. Every ring net toggles, so its probability is 0.5, and the tied pins take their constant. ``aldrift ring`` writes reports/ring.csv and a plot of the frequency and of each chip's drift, with their one-sigma bands, against stress time (build/reports/ring.png). ``aldrift verify`` at tt holds the ring and one of its stages to transistor-level ngspice and writes reports/studies.md.

.. list-table::
   :header-rows: 1

   * - item
     - rule
   * - ring
     - the one loop of the design. Each stage has exactly one enabled arc from the ring net before it, and the arcs must invert an odd number of times, so an even ring is an error. The stages are listed from the first instance name along the loop.
   * - period
     - the sum over the stages of the rise and the fall delay at the settled slews of the calculator's loop, since every ring net rises and falls once per period. The frequency is its inverse.
   * - stress times
     - 0, and twelve half-decade steps from 1e3 s whose last three are one, three and ten years (3.15576e7, 9.46728e7 and 3.15576e8 s)
   * - Monte Carlo
     - 100 chips with the profile's seed (4242), each followed through every stress time. One draw covers every device of every instance, instances in name order and devices in netlist order, so the same draws can be handed to ngspice.
   * - a chip's history
     - per device, the Poisson count of defects at the latest time, an exponential shift and a uniform arrival quantile per defect, and one time-zero Gaussian. A defect is charged by time t when its quantile lies under N_T(t)/N_T(latest), which thins the count to a Poisson count of mean N_T(t). Each time keeps the law of the ageing engine's draw, and a chip's shift never falls. The Gaussian comes from a stream of its own, so a chip's time-zero part does not depend on the times of the profile.
   * - drift of a chip
     - its frequency at a stress time over its fresh frequency, less one, in %. Its mean and sigma over the chips held at both times are reported beside the spread of the frequency, which at ten years is still mostly the time-zero mismatch.
   * - fitted box
     - a sample with a device outside the range that every arc of its cell was fitted over is left out of the statistics and listed by index in reports/ring.csv, which also gives how many samples the statistics hold
   * - sigma
     - the sample standard deviation (n − 1) of the frequency or delay over the samples held

The transistor-level ring is the kit subcircuits with the gate sources of the threshold shift, one instance per stage, the tied pins on the supply nets and the set_load of the tap port as a capacitor. Each instance takes its own shifts, its mean shifts for the frequency check and a sample's draws in the Monte Carlo, changed with ``alter`` between the transients of one ngspice session. The ring is kicked by its initial conditions: every ring net starts from ``.ic`` at the level its driver would hold, except the first stage's input, which starts low whatever the last stage drives. Exactly one stage then starts against its input, and the nets are released at time zero. The period is taken at the first stage's input at the input threshold (50 % of VDD), rising, averaged over five cycles after three settling ones, (t₉ − t₄)/5. The stage delays of a run at mean shifts are read from its waveforms, from each input crossing at 50 % to the output crossing at 50 % that it causes, averaged over the same five cycles. Their sum must equal the period within 0.01 ps, which catches a mispaired crossing.

A run at the mean shifts stops at ten times the period that the calculator expects. A Monte Carlo chip stops at ten periods of a ring whose every edge takes 64 ps (14.08 ns for the eleven stages), the mean edge of the fresh transistor-level ring, so that its deck depends on the bench, the kit, the ageing file, the profile and its own draws, and never on the fitted surrogate. A ring that has not reached its ninth rising crossing by its stop time is an error. The runs at mean shifts use a 2 ps step and the Monte Carlo a 10 ps step, each the maximum step of the transient. Against a 0.5 ps step, on the fresh ring, the ring at its ten-year mean shifts and twelve of the ten-year draws, 2 ps moved the period by 0.006 % and a stage delay by at most 0.026 %. At 10 ps every period was 2.4 ps (0.17 %) long, but each draw's deviation from the mean of the draws moved by at most 0.049 ps, 0.6 % of the 8.6 ps sigma of the period. The transistor-level Monte Carlo is therefore used for its sigma only, and its mean is not judged. A 0.25 ps step gave the fresh period within 0.005 ps of the 0.5 ps one.

The transistor-level Monte Carlo takes about 7 minutes on 2 cores, so CI does not run it whole. ``make studies`` runs each chip, fresh and at ten years, in an ngspice session of its own, and writes the chip's period with the SHA-256 of its deck to reports/ring_reference.csv, which is committed. ``aldrift verify`` builds all 200 decks again, which needs no simulation, and fails when a hash differs from the file. It then runs chips 0, 10, ..., 90 at both times and fails when a period differs from the file by more than 0.01 ps. The same deck on the same ngspice gives the same period, so the tolerance only covers another machine's rounding. The gate below takes its transistor-level periods from the file.

The calculator's frequency must lie within 10 % of ngspice's at zero, one, three and ten years (the specification's limit), and our own goal is 3 %. The same 100 chips are run through the transistor-level ring fresh and at ten years. The relative sigma (sigma over mean) of the calculator's ten-year frequency must lie within 10 % of ngspice's. The mean is judged by the frequency check, and a mean 8 % high alone would put a sigma in MHz 16 % high, so the sigma is compared relative to its mean. The same chips cancel the 7 % sampling error of a sigma from 100 samples, so we hold it to the 10 % that the specification gives a stage sigma. At ten years that sigma is still mostly the time-zero mismatch, so the sigma of each chip's drift is held as well, within 30 % of ngspice's. A drift is the difference of two runs, each of whose periods moves by up to 0.05 ps at the Monte Carlo's step (6 % of that sigma), and the surrogate's own drift is held to a quarter of the simulated drift. A sigma of zero or of twice the reference misses either bound.

With the straight ramp the calculator's ring ran about 8 % fast against the transistor-level ring. With our driver waveform its fresh period is 1429.07 ps against the ring's 1409.36 ps, 1.40 % slow (reports/ring_split.md, from ``aldrift ring-split`` on the tt build of reports/accuracy.md). ``aldrift.ring_split`` takes that remainder apart for every stage and output edge of the fresh ring at tt, with every shift at zero. Each column below is one stage delay from 50 % to 50 %, and each part is the difference of two neighbouring columns, so the parts add up to D − A exactly.

.. list-table::
   :header-rows: 1

   * - column
     - stage delay
   * - A
     - the calculator at its own settled slews
   * - S
     - the surrogate at the ring's input slew (the previous stage's 20 to 80 % slew in the ring) and the calculator's load
   * - B
     - the arc bench, the deck that the build runs, at that slew and load
   * - C1
     - a lone deck of the stage from its operating point, driven from an ideal source by the ring's own recorded input edge, into the calculator's load
   * - C2
     - the same into the ring's next stage, whose side inputs are tied as in the ring and whose output carries the calculator's load of that net, with the tap's 2 fF where the ring has it
   * - D
     - the transistor-level ring over its five measured cycles

The parts are slew (S − A), fit (B − S), edge shape (C1 − B), load (C2 − C1) and history (D − C2). The recorded edge is the middle measured cycle of a ring run at the 2 ps step, from halfway between the input's previous opposite crossing and this one to halfway towards the next, resampled every 0.5 ps. A ring at 0.5 ps played back every 0.25 ps moved no column by more than 0.02 ps. The lone deck driven by our driver waveform meets the arc bench within 0.009 ps in delay and 0.026 ps in slew at two slews on each edge of s1, s4 and s10, so the edge shape part holds no difference between the two decks, and tests/test_ring_split.py holds s4 to 0.02 ps. C2 with the input's previous cycle played first comes within 0.015 ps of D at every stage and edge, which shows that D − C2 is the charge left by the previous cycle and nothing else.

.. list-table::
   :header-rows: 1

   * - part
     - summed over the ring, ps
     - share of the ring's period
   * - slew
     - +29.13
     - +2.07 %
   * - fit
     - +1.16
     - +0.08 %
   * - edge shape
     - −2.19
     - −0.16 %
   * - load
     - −23.99
     - −1.70 %
   * - history
     - −23.83
     - −1.69 %
   * - D − A
     - −19.71
     - −1.40 %

The 1.40 % is the small difference of larger parts. The calculator's net slews are 2.6 to 11.6 % shorter than the ring's (tap falling is the worst), which makes its stages 29 ps fast in all. The Liberty pin capacitance and the operating-point start each make them about 24 ps slow. The real next stage gives less delay than a capacitor of its pin capacitance on most edges (up to 2.8 ps on the falling nand3_1 stages into a22oi_1 A1), and about the same on the rising a22oi_1 stages into nand3_1 A. On 17 of the 22 edges it also gives a longer output slew, because most of the receiver's Miller charge arrives after the driver's 50 % point. A pin load that counts the whole Miller charge is therefore no cure (design review rows 47 and 48). The history part lies in the rising a22oi_1 stages alone, 4.7 to 4.9 ps each. The PMOS mid node net3 of such a stage sits at 0.45 V 100 ps before A1 falls in the ring, where the operating point leaves it at 0.19 V, so XP0 has less charge to supply. The nand3_1 stages are driven on A, whose device sits next to Y, while B and C hold the rest of the NMOS stack at VSS, so their history part is at most 0.07 ps. The edge shape moves a single edge by up to 2.2 ps (s1 falling), with opposite signs on the two edges of each cell, and sums to −2.19 ps over the ring. The surrogate meets the arc bench within 0.2 ps everywhere.

The spread study takes ring stage s4 (nand3_1, fed by a22oi_1 s3 and driving a22oi_1 s5) at ten years, at the input slew and load that the calculator's ring gives it at the mean shifts, each output edge apart. The surrogate's delay sigma over the ring's draws of s4 is compared with the same draws in the arc bench, so the conditions are those of the arc bench above. It must lie within 1 ps or 10 % of the ngspice sigma, whichever is larger (the specification's limit). In reports/studies.md the stage sigma is 1.32 ps on the rising edge and 1.76 ps on the falling one, so the 1 ps floor is the larger bound on both, and on the rising edge a sigma of zero or of twice the true one would miss this check by only 0.32 ps. On the straight ramp the rising sigma was 0.97 ps, where this check alone would have passed both. The second check holds the surrogate's sigma within 30 % of the linearised √Σ(∂d/∂ΔVth_i)²·Var(ΔVth_i), with each device's slope from two arc bench runs at its mean shift plus and minus the standard deviation of its draws, every other device at its mean, and the variance from the same draws. A sigma from 100 samples carries about 7 % sampling error of its own.

Six-cell path
-------------

The path of tests/cases/path/ runs from the input port ``in`` through six cells to the output port ``out``, which carries 50 fF (set_load 0.05). Every side input is a port of its own, held by set_case_analysis, so each stage has exactly one sensitised state.

======  ==============  ====  =====================  ========
stage   cell            pin   side inputs            sense
======  ==============  ====  =====================  ========
u1      sg13g2_nand3_1  A     B = C = 1              negative
u2      sg13g2_a22oi_1  A1    A2 = 1, B1 = B2 = 0    negative
u3      sg13g2_o21ai_1  A1    A2 = 0, B1 = 1         negative
u4      sg13g2_xnor2_1  A     B = 1                  positive
u5      sg13g2_mux2_1   A0    S = 0, A1 = 1          positive
u6      sg13g2_buf_8    A     none                   positive
======  ==============  ====  =====================  ========

The calculator runs the path at the mean shifts of 0, 1, 3 and 10 years (supply 1.2 V, probability 0.5 on the path nets, 0 or 1 on the held ports) and writes one SDF per time. OpenSTA reads our fresh tt Liberty, the netlist, the SDC and one SDF, with no warning and every cell arc annotated, and report_checks gives the path delay from a rising and from a falling ``in``. Under the case analysis OpenSTA takes the plain IOPATH of u1, u2, u3, u5 and u6, because the COND entry of u2 A1 needs B1 high and is disabled, and for u4 A it takes ``COND (B == 1'b1)``. The calculator writes every entry with the state that the constants fix, so the plain entry of u2 A1 holds its case state. Had it held the slowest state, the path from a rising input would have gained 18.7 ps (from the calculator's delays, not simulated). Each stage delay in the report must equal the calculator's own within 0.01 ps, and the path delay is then the sum of the IOPATH values along the path (tests/test_path.py).

The reference is one ngspice deck of the same chain. Each cell is the kit subcircuit with a DC source on every transistor gate, the side inputs are tied to vdd or vss, and 50 fF is placed on ``out``. It runs eight transients, one per time and input edge. The fresh runs hold every gate source at 0 V, and the aged runs give each instance the mean shifts of its own stresses, as the calculator does.

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - input edge
     - our driver waveform, the nearest row scaled to the SDC's 0.1 ns from 20 to 80 %, starting at 20 ps
   * - start state
     - each transient starts from the DC operating point of the edge's first level
   * - delay
     - 50 % of VDD at a stage input to 50 % at its output (the Liberty's thresholds), slews from 20 to 80 %
   * - maximum time step
     - 2 ps. Against 0.0625 ps it moved the path delay by 0.04 ps, where 4 ps moved it by 0.17 ps, and a test holds 2 ps to 0.5 ps within 0.1 ps on the path and on every stage
   * - end of a run
     - ``out`` past 85 % of VDD rising or 15 % falling, after the input's own crossing; a run whose output never gets there ends 5 ns after the edge and fails
   * - net check
     - every path net crosses 50 % exactly once, in its expected direction, and the path delay from the written waveforms agrees with ngspice's own measurement within 0.01 ps

OpenSTA's path delay must lie within the specification's 10 % of ngspice's at every time and input edge, or ``aldrift verify`` fails. Our goal is 3 %. Stage errors are reported and not judged. In reports/studies.md the path comes out 2.82 to 2.92 % slow from a rising input and 4.32 to 4.43 % slow from a falling one, the more the longer the stress, so the falling input misses our goal. The worst stages are u2 on its falling output (9.1 to 9.4 %) and u5 (5.5 to 7.9 %). A run of each stage's own recorded input edge into a capacitor of the next stage's Liberty pin capacitance came out 1 to 8.5 ps slower than the stage in the chain, the most at u5 into buf_8, while the surrogate met a lone ngspice run at the slew seen in the chain within 0.2 ps and the calculator's slews moved a stage by at most 1.7 ps. So most of the error comes from taking the receiving pin as a capacitor, as in the ring (that run was made once and is not committed).

Mapping
-------

The mapping case (tests/cases/mapping/alu4.v) is a 4-bit adder (a, b, cin to sum and cout) whose four sum bits pass through a 4-to-1 multiplexer that selects, by sel, the sum, a & b, a | b or a ^ b. It holds no register and no constant output, because our libraries have no sequential cell and no tie cell. ``aldrift map``, which ``make all`` runs after ``aldrift verify``, takes the fresh library of every build summary under build/lib with its aged libraries, and any other Liberty found there. Each library must pass every step below. A library that fails is listed in reports/mapping.md with its cause, and the command fails.

.. list-table::
   :header-rows: 1

   * - step
     - rule
   * - reading
     - OpenSTA reads the Liberty alone, and no line of its output may contain warning or error. This comes first because Yosys accepts a cell group that has lost its opening brace.
   * - mapping cells
     - the Liberty must hold sg13g2_inv_1 and sg13g2_nand2_1. Without the inverter ABC crashes (status B), and without nand2_1 it stops on an assertion (status 6). Neither message names the cell, so the check comes first and names it.
   * - mapping
     - Yosys runs read_liberty -lib, read_verilog, synth -top alu4, abc -liberty and opt_clean, each run with a TMPDIR of its own, because Yosys keeps ABC's converted copy of a Liberty by its path and date. Any warning fails, except ABC's note that the network is combinational.
   * - cells
     - every instance is a cell of the Liberty. A Yosys internal cell, a submodule or a constant on a pin or output fails.
   * - area
     - the sum of the Liberty area of every instance, in µm²
   * - equivalence
     - a miter of the RTL and the mapped Verilog (miter -equiv -flatten -make_assert), with the cells' logic read from the function attributes of the same Liberty, proven by sat -verify -prove-asserts over all 2048 input combinations. A proof that does not end in SUCCESS fails. Note that a wrong function string in the Liberty would pass here, since both sides read it; signoff's logic check judges the functions.
   * - timing
     - OpenSTA reads the Liberty, the mapped Verilog and tests/cases/mapping/alu4.sdc, then runs check_setup -verbose and report_checks -path_delay max -digits 4. Any line containing warning or error fails, so an unconstrained output or an unknown port fails. The path's arrival and slack are read, and the slack must equal required minus arrival within 0.2 ps.
   * - run limit
     - a Yosys or OpenSTA run that has not ended after 300 s fails

The SDC has a virtual clock vclk of 2.0 ns, an input delay of 0.2 ns and set_input_transition 0.05 ns on every input, and an output delay of 0.2 ns and set_load 0.01 pF on every output, all inside our tables. No circuit is simulated here, since OpenSTA reads the tables.

The arrival of the mapped design comes from the Liberty alone, and OpenSTA times an xnor2_1 stage on its worst path pessimistically. When A rises and Y falls, the kit's timing group without ``when`` carries the slowest fall of both senses, where the negative-unate group (``when !B``) gives the fall of that edge alone. With the calculator's SDF the stage takes its own state, as the calculator does.
