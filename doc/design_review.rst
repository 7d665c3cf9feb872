Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each finding below is a failing case that was shown against the kit files or a small run, with the change it made to the design and the test or run that covers it. Rows 12 to 15 come from a second reading of the plan and had not been simulated when they were entered. Rows 16 to 19 come from the review of the plan's changes after the first slice. Rows 20 to 23 come from a check of the first slice's library and surrogates against separate decks on points of new seeds (624 fresh table points and 120 aged points), and from a mutation score of the tests. Row 24 comes from the aged corners, whose drift is smaller than the limit that they are signed off to. Row 25 comes from the check of the ideal edge's ramp, and rows 26 to 30 from a review of the calculator as built by a reviewer who had no part in it, each shown on made-up cells or in OpenSTA. Rows 31 to 34 come from a review of the plan for training in rounds and the drift gate by a reviewer who had no part in it, who ran short ngspice cases with the project's deck and fit. Rows 35 to 37 come from the first builds with rounds, and rows 38 to 42 from a review of the rounds and the drift gate as built by a reviewer who had no part in them, each shown with a run of the project's code (a made-up simulator in place of ngspice for rows 40 and 42). Rows 43 to 46 come from the two-stage cells sg13g2_xnor2_1 and sg13g2_mux2_1: rows 43 to 45 from a review of their plan by a reviewer who had no part in it, who ran the project's arc bench in ngspice and OpenSTA on the kit's Liberty, and row 46 from the stack rule's own test. That reviewer found no fault in the stack rule on any arc (+50 mV on a stack device slowed its edge by at least 0.445 ps on xnor2_1 at nine points and moved it by −0.010 ps at worst on mux2_1), in the internal net probabilities, in the sense check, or in OpenSTA's reading of mux2_1's COND text. Rows 47 to 52 come from a review of the ring and spread studies as built, by a reviewer who had no part in them, who ran the project's calculator and transistor-level ngspice of the ring, of its Monte Carlo and of two small gate-driven designs. That reviewer found no fault in the start-up kick and the three settling cycles (cycles 2 to 29 of the fresh ring within 0.005 ps), in the 10 ps step of the Monte Carlo (each draw's deviation within 0.048 ps of a 2 ps run), in the period rule on a four-stage ring with a positive unate mux2_1 stage (−2.52 %), in the fitted-box check or in the draw order. Rows 53 to 57 come from a review of the plan for the driver waveform, the committed corners and the CI budget, by a reviewer who had no part in it, who read signoff's and OpenSTA's handling of driver waveforms and worked cases through them without running a simulation. That reviewer found no fault in leaving out signoff's ``[models] waveform`` key, in the ideal edge (signoff never simulates a slew of 0) or in the ring reference's hash. Row 58 comes from the rebuild on the driver waveform. Row 59 comes from the first ``aldrift verify`` with sg13g2_buf_8, and row 60 from a probe of the fitted box's corners at a slow edge into no load. Row 61 comes from the build's cost on the driver waveform, and its change was reviewed by a reviewer who had no part in it, who ran about 1,340 points of all eight cells against a sixteenth of the step and read ngspice's breakpoint handling. That reviewer found no point over 0.1 %, and found the drive probe moved by the change, which the row now states. Rows 62 to 70 come from a review of the derate tables and the report_dcalc median as built, by a reviewer who had no part in them, who ran the project's arc bench in ngspice at three points per arc, ran ``aldrift dcalc`` on Liberty copies with scaled tables, and ran ``aldrift derate`` on the mapped alu4 design and the six-cell path. That reviewer found no fault in report_dcalc's handling of case analysis, in the check of every printed lookup against its own Liberty table, or in the zero-time factor and the CSV read-back. A row whose part is not built yet says so, and that part stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - buf_8 is specified to 2.4 pF, but every arc was fitted to 300 fF only, so most of its load columns and its derate centre fell outside the fitted box.
     - high
     - The load range of each cell is its own index_2, and the stop time scales with the cell's drive.
     - tests/test_box.py checks that every grid point lies in the box. buf_8 itself is not built yet.
   * - 2
     - The SDF wrote COND with the Liberty `when` text. OpenSTA matches COND only against `sdf_cond`, so it warned and timed the arc from Liberty, and a plain IOPATH written after a COND one overwrote it.
     - high
     - `sdf_cond` is copied into the written Liberty. The SDF writes the plain IOPATH first, then COND entries with the `sdf_cond` text.
     - `sdf_cond` is written for every kit arc that has one (signoff liberty). tests/test_sdf_read.py reads every SDF of the test design and of the three-stage ring in OpenSTA and fails on any warning or unannotated cell arc. tests/test_sdf_timing.py checks the order of the plain and COND entries.
   * - 3
     - The kit's `w` is the total width over fingers, but the plan took W times the finger count, so σVT came out 2.83 times too small for buf_8's output devices.
     - high
     - Gate area is w·l·m.
     - tests/test_kit.py checks buf_8 XN1's width and area. tests/test_ageing_model.py checks σVT and N_T of buf_8's XN1 (w = 5.92 µm, ng = 8) and σVT of a single-finger device against hand calculations.
   * - 4
     - Monte Carlo draws fell outside the fitted ΔVth box, whose top ignored the heavy defect tail and the time-zero Gaussian.
     - high
     - The box runs from the 1e-6 quantile of the Gaussian to the 1 − 1e-6 quantile of the defect part plus the Gaussian, at stressed fraction 1. A call outside the box raises an error that names the device.
     - tests/test_shift_box.py checks that every draw of the CI Monte Carlo of both slice cells lies in the box at every stress time and at input probabilities 0, 0.5 and 1, that a draw just past either edge raises with the device's name, and the upper quantile against 400 000 draws. tests/test_box.py does the same for the surrogate's box.
   * - 5
     - One corner at a fixed 1 ps step took about 70 minutes on one core.
     - high
     - The maximum step follows the ramp and the expected output edge, and each run stops after its last measured crossing.
     - reports/accuracy.md gives points, seconds per point and wall time of every build.
   * - 6
     - The surrogate passed its hold-out but missed a grid corner (2.5 ns, 1 fF) by 7.6 %.
     - high
     - Training includes the kit grid at zero shift. The hold-out includes the last interval of both axes. Our targets are 4 % for the surrogate and 0.5 % for the grid.
     - `aldrift verify` (hold-out gate) and signoff arcs at tt.
   * - 7
     - Derated Liberty files at stress times that no signoff corner names were never read by any tool.
     - medium
     - The library profile's stress times are exactly the locked aged corners.
     - Not built yet (aged corners).
   * - 8
     - Taking the slowest side state per output edge lost the other sense of a non-unate arc (xnor2_1 gave 286 ps where OpenSTA gives 541 ps).
     - medium
     - Each output edge takes the latest over side states of the paired input edge's arrival plus that state's delay.
     - tests/test_calculator.py, with unequal rise and fall arrivals in both orders through a made-up xnor2 cell with linear delays. xnor2_1 and mux2_1 themselves are not built yet.
   * - 9
     - In the ring, tied side inputs were not treated as case analysis, and the slowest a22oi state added 6.5 % to the period.
     - medium
     - A pin driven by a constant fixes the side state.
     - tests/test_calculator.py, with ties and set_case_analysis on a made-up a22oi-like cell. The ring study against its transistor-level run is not built yet.
   * - 10
     - A normal-theory standard error made the sampler's variance check fail spuriously, 46 % of the time at N_T = 0.1.
     - medium
     - The standard error of the variance uses the fourth cumulant.
     - tests/test_ageing_model.py at N_T of 0.1, 2 and 50, 20 000 draws each.
   * - 11
     - The SDC recorder treated get_ports as an unknown command.
     - medium
     - Object queries return the names they match.
     - tests/test_sdc.py reads the test design's SDC with get_ports, all_outputs and -clock, and fails an unknown command with its name and line. tests/test_sdf_errors.py does the same through the SDF writer and the command line.
   * - 12
     - Tied inputs age at the default signal probability, so a ring's tied devices get a stressed fraction of 0.5 instead of 1 and their mean shift comes out 13 % low at n = 0.2.
     - high
     - A constant in the netlist sets its net's probability to 0 or 1, ahead of the profile and its default.
     - tests/test_calculator.py: a tie and a set_case_analysis win over the profile's entry. tests/test_sdf_timing.py: the tied nets and e (0.3 in the profile, 1 by set_case_analysis) of the test design, and N_T of u1's tied NMOS by hand.
   * - 13
     - Carrying the slew of the latest arrival makes a merging path optimistic. A nand2 whose later input has a 30 ps slew hides an earlier input's 250 ps slew, and the next stage is 50 ps short.
     - medium
     - The greatest slew per net and edge over all enabled arcs is propagated apart from the latest arrival.
     - tests/test_calculator.py, with the slow slew on the earlier and on the later input, each on either pin.
   * - 14
     - The spread check passes with a sigma of zero or twice the true one, because a stage sigma near 0.7 ps lies under the 1 ps floor.
     - medium
     - A second check on the same draws that catches a factor of 2, on a heavily loaded stage.
     - Not built yet (spread study). Listed on signoff/pending.
   * - 15
     - An output with no set_load (0 fF) and an input with no set_input_transition lie below the fitted box, so the calculator would refuse an ordinary netlist.
     - medium
     - Training reaches down to zero load and to an ideal edge (row 16).
     - tests/test_sdf_timing.py times a bare output and an ideal input edge of the test design against ngspice.
   * - 16
     - The calculator needs zero load and an ideal edge inside the box, but both axes were logarithmic from 1 fF and 18.6 ps, so a bare output port or an input with no set_input_transition gave NaN or the out-of-box error. A slew of 0 also made the ramp/12 step cap 0, which ngspice reads as unset.
     - high
     - Slew is sampled on log(slew + 5 ps) and load on log(load + 1 fF), from 0. An ideal edge is simulated as a 0.25 ps ramp, checked against 0.0625 ps (the planned 1 ps ramp missed 0.25 ps by 0.26 ps). The step has a floor of 0.5 ps.
     - tests/test_time_step.py (the floor and the ideal edge's ramp), tests/test_box.py (the shifted axes, by hand), and tests/test_sdf_timing.py (a bare output and an ideal edge against ngspice, the 0.25 ps ramp against 0.0625 ps, and the 1 ps ramp's miss kept as an expected failure).
   * - 17
     - 250 runs per arc lies below the 240 random points that left 2 of 15 arcs over the limit, and xnor2_1 and mux2_1 have 12 and 14 inputs. Rounds that add points where the predictive spread is largest only fill space and drive points to the corners of the box.
     - high
     - Rounds add points near the validation points with the largest error. The count per cell is set from a measurement of the rounds on the first slice and one mux2_1 arc, within 30 minutes of build on 2 cores.
     - ``aldrift build`` trains in rounds (doc/method.rst, Sampling and fit), and reports/accuracy.md gives the points, rounds and worst validation point of each round per arc. The planned comparison with random sampling on the same hold-out, and the mux2_1 arc, were not run.
   * - 18
     - A heavily loaded stage held to 10 % in sigma asks the fit for about 0.2 % accuracy in slope along the draws.
     - high
     - The ring stage keeps the specification's 1 ps or 10 %. A second check holds the sigma within 30 % of a linearised hand calculation from per-device ngspice slopes.
     - Not built yet (spread study), listed on signoff/pending as unbuilt:study:spread.
   * - 19
     - The plan gave signoff's benches as the reason for starting each edge from the operating point, but signoff accepts any value within the range of the paths it tries.
     - low
     - The reason is that a Liberty table carries no history and the operating point is the one start that needs none.
     - doc/method.rst states the start. The ring against its transistor-level run is not built yet.
   * - 20
     - In the sg13g2_a22oi_1 A1 and A2 groups without ``when`` all four tables came from the state with the slowest cell_fall. At A2, slew 0.02186 ns and 1.25 fF, the library held 0.03993 ns of fall_transition where ngspice gives 0.04922 ns with A1=1, B1=0, B2=1, 3.78 times the limit.
     - high
     - Every table of a group takes its own slowest allowed state at every entry.
     - tests/test_default_group.py: the picker with unequal per-state tables in both orders, and the committed A2 fall_transition at that point against a lone deck of each state.
   * - 21
     - Both output edges shared one transient, so the second started from the charge that the first left on internal nodes. At a22oi_1 A1 with A2=1, B1=1, B2=0, slew 0.18067 ns and 1.35 fF, the library held 0.05718 ns of rise_transition against 0.05347 ns from a DC start, 1.39 times the limit.
     - high
     - Each output edge is its own transient from the DC operating point of its initial input levels, in training, hold-out and the no-speed-up check alike.
     - tests/test_edge_start.py: one point of each A1 state against a lone single-edge deck of the kit subcircuit, within 0.1 %.
   * - 22
     - The step min(50 ps, max(ramp/250, edge/50)) let a 52.8 ps ramp into 91 fF at nand3_1 A run at 33.7 ps steps, and cell_rise came out 0.72 % low. The edge term assumed 8 kohm for every cell, and 18 % of all Newton iterations went to an unmeasured tail.
     - medium
     - The step is held to a twelfth of the ramp with a 0.5 ps floor, the ramp term is a 400th, the edge term uses each arc's own measured drive, and each run stops after its last measured crossing.
     - tests/test_time_step.py: six points across the box against a sixteenth of the step, within 0.1 %, and the step rule at its cap, floor and twelfth.
   * - 23
     - A mutation score of the tests alone left survivors: the grid size limit read as ``>=``, the default timing_type lost, the input threshold divided by the supply, the capacitance points' printed index, and the command line (default cells, ``--jobs 0``, the total time, a missing subcommand).
     - medium
     - A short test for each. ``--jobs`` now refuses anything under 1, and the build records the command that it was given.
     - tests/test_refine_limit.py, tests/test_kit.py, tests/test_edge_start.py, tests/test_capacitance.py and tests/test_cli.py.
   * - 24
     - Ten years of stress move the slice's delays by 0.2 to 3 % at the centre of the grid, so signoff's 5 % or 2 ps on the aged tables would pass an aged library written at zero shift, or at twice the drift.
     - high
     - The drift of the aged library is compared with two ngspice runs of a lone deck, aged and fresh, within a quarter of the simulated drift or 0.3 ps. Since rows 31 and 32, ``aldrift verify`` holds the drift of every arc to the bound of row 31.
     - tests/test_aged_drift.py, on nand3_1 A to Y rising (6.6 ps) and falling (1.5 ps), and the drift gate of rows 31 and 32.
   * - 25
     - The ideal edge was planned as a 1 ps ramp that must agree with a 0.25 ps ramp within 0.1 ps. On nand3_1 A at 6.6 fF the rising output came out 0.26 ps slower with the 1 ps ramp.
     - low
     - The ideal edge is a 0.25 ps ramp, which agrees with a 0.0625 ps ramp within 0.07 ps on both edges and costs no extra steps.
     - tests/test_sdf_timing.py, with the 1 ps case kept as an expected failure.
   * - 26
     - SDC patterns went through Tcl's glob, so ``get_ports {a[0]}`` read ``[0]`` as a character class and matched nothing, where OpenSTA times the bus bit.
     - medium
     - Only * and ? are wildcards, and a bus name matches each of its bits.
     - tests/test_sdc.py, a bus bit and a whole bus, and a bracket pattern that must match nothing.
   * - 27
     - A hierarchical netlist was flattened with Yosys's default divider, so the SDF named ``sub\.u1``, which OpenSTA could not place (Warning 195, 3 of 6 arcs unannotated).
     - medium
     - The netlist is flattened with / between levels, which the SDF writes unescaped.
     - tests/test_design.py and tests/test_sdf_read.py, a two-level netlist read clean in OpenSTA with every arc annotated.
   * - 28
     - A set_case_analysis on an input pin was left out of the driven net's probability. With a = 0.9, b = 0.2 and u1/B held at 1, n1 came out at 0.82 instead of 0.10, and a net driven by a nand3 with two held pins aged its PMOS devices 20 % too little.
     - medium
     - The driver logic takes a constant input pin at its level.
     - tests/test_calculator.py, a case on an input pin reaching the driven net.
   * - 29
     - A set_case_analysis on an output pin was accepted and then ignored, so arcs behind it stayed enabled and its net aged at the driver's logic.
     - low
     - A case on an output pin holds its whole net.
     - tests/test_calculator.py, a case on u1/Y.
   * - 30
     - A COND entry took the slowest state that its ``when`` allows even where a constant made that state impossible. OpenSTA keeps such an arc, so an a22oi with B2 tied high timed A1 at a B1-high state that never occurs.
     - low
     - A COND entry takes the slowest enabled state that its ``when`` allows, and the plain value when none is enabled.
     - tests/test_calculator.py, the impossible condition and a condition at its own state.
   * - 31
     - A drift gate on every hold-out point failed surrogates that meet the specification. At nand3_1 A, 1534 ps and 122 fF with random shifts, ngspice drifted +1.33 ps and the surrogate −1.85 ps against a 0.33 ps bound, because shifts of both signs cancel and leave drifts that ask a 1 ns delay for 0.03 % accuracy.
     - high
     - Drift is judged at the written aged states only. Each hold-out point at an aged state has a fresh twin at the same slew and load, and the surrogate's aged minus fresh must match ngspice's within a quarter of the simulated drift, 0.3 ps or 0.1 % of the aged value, whichever is largest.
     - ``aldrift verify`` on every arc and target, reported in reports/accuracy.md. tests/test_drift_gate.py: each term of the bound just inside and just past, unequal errors over two pairs in both orders, zero and double drift, a missing twin, a twin with no partner and a failed point.
   * - 32
     - The drift check compared the surrogate with ngspice and never read the written library, so an aged Liberty written at zero shift still passed. signoff holds nand3_1 A cell_rise at 2.5 ns and 300 fF to 96 ps, where one year moves it by 31.2 ps.
     - medium
     - The written aged and fresh Liberty are read at every kit grid point that training ran at each aged state (the four slew and load corners among them) and held to the bound of row 31 against the aged and fresh ngspice runs there. A group with several side states takes the slowest state on both sides.
     - ``aldrift verify`` on every timing group of every written aged library. tests/test_drift_gate.py: an aged library written at zero shift and one at twice the drift fail, a missing library fails, and a group with two states takes the slowest of each in both orders.
   * - 33
     - At 250 runs per arc, three corners of 34 arcs need 47 min of ngspice on 2 cores before any fit, and CI had about 90 min of work against 60.
     - high
     - CI rebuilds every cell at tt, fresh and aged. ss, ff and ss_aged_10y will be built by ``make all``, committed and judged by signoff from the committed files. The kernel is tuned once per arc and held across rounds, and BLAS runs on one thread per worker.
     - CI's own time on 2 cores, reported with each landing. The split is done only when ss and ff are built, which stands on signoff/pending.
   * - 34
     - A 2.5 ns ramp into no load gives a negative delay inside the box. o21ai_1 A2 with A1=0 and B1=1 at 2020 ps and 0.28 fF gives cell_fall −24.9 ps, and the hold-out stopped on "a non-positive measurement".
     - high
     - Every finite delay is scored against 5 % of its magnitude or 2 ps, in the rounds' validation and in the hold-out.
     - tests/test_holdout.py: negative delays just inside and just past the 2 ps floor and 5 % of their magnitude. tests/test_rounds.py: a negative delay in the validation score.
   * - 35
     - With the aged states trained at the four slew and load corners only, the surrogate's drift at a hold-out point between grid lines missed ngspice's. At nand3_1 A, 2.34 ns and 197 fF at ten years, rise_transition drifted +3.20 ps in ngspice and +8.96 ps in the surrogate, against a bound of 1.13 ps. In that build 4 arc targets of nand3_1, 10 of a22oi_1 and 3 of o21ai_1 missed the same way.
     - high
     - The aged states lie on one line from zero shift, so training holds the whole kit grid at ten years and every other grid line at one and three years. The same point then drifted +7.13 ps with every other line at each state, and passed with the whole grid at ten years.
     - The drift gate of row 31 in ``aldrift verify``. tests/test_box.py checks the grid of each aged state.
   * - 36
     - Points drawn near a validation point at the box edge were clipped in the unit cube and mapped back 1 ulp past the edge (o21ai_1 XN2 at 67.37 mV against a box to 67.37 mV), so the fit of the next round raised and the worker stopped with no message until the pool was read.
     - medium
     - The shifts are clipped to the box when they are mapped back, as slew and load already were.
     - tests/test_box.py, the unit cube's corners mapped back into the box, and tests/test_rounds.py, near points at the box edge.
   * - 37
     - Rounds steered by 20 validation points stopped arcs whose hold-out then missed. nand3_1 C stopped at 0.47 of its limit and its hold-out missed cell_fall by 9.1 % at 1.94 ns into less than 0.05 fF, in the slow ramp and light load corner that 20 uniform points seldom reach.
     - high
     - Each round validates on 40 points, 15 of them in the slow box (slews from the third-last grid slew up and loads up to the second grid load), round 0 holds 40 seed points there, and the cap is 520 points. With 10 of 30 validation points and 20 seed points there, a22oi_1 B2 with A1=1, A2=0, B1=1 still missed cell_fall by 3.7 times the limit at 1.47 ns into 0.04 fF, and a Matérn kernel of ν = 1.5, which met that point, made most other arc targets worse (o21ai_1 A1 cell_rise went from 0.21 to 1.56 of the limit on the same points).
     - The hold-out gate in ``aldrift verify``, and tests/test_rounds.py on the validation sets.
   * - 38
     - The hold-out was not unseen by the design. The points that decided rows 35 and 37 (nand3_1 A at 2.34 ns and 197 fF, nand3_1 C at 1.94 ns, a22oi_1 B2 at 1.47 ns) are hold-out points of seeds 61843 and 74219, so the slow box, the face of zero load, the grid at ten years and the kernel were chosen by reading the gate that then judged them.
     - high
     - The hold-out runs in a session of its own after the rounds and is drawn from seeds 70919 and 88463, picked after those choices, and nothing was changed after its results were read. doc/method.rst names the earlier seeds.
     - The hold-out and drift gates of the build in reports/accuracy.md, which names the seeds.
   * - 39
     - No round scored drift, so a cell shipped or not by luck at near-zero drifts. o21ai_1 B1 (A1=1, A2=1) stopped in round 1 at 0.38 of its limit, and at a hold-out pair (3 years, 218 ps, 10.7 fF) ngspice drifted 0.014 ps (0.015 ps at a quarter of the step) and the surrogate 0.385 ps, against a 0.3 ps bound.
     - high
     - Every validation set holds 2 pairs at each aged state, each pair is scored against the drift bound, an arc stops only when its drift is within half of it too, and 4 more pairs are drawn near the worst pair.
     - tests/test_rounds.py: a pair's drift share at zero, double and the right drift and at the floor, two pairs in both orders, a pair without a twin. The drift gate in ``aldrift verify``.
   * - 40
     - An ngspice failure in round 2 or later removed the arc from training but kept the unfinished surrogate of the round before, so the cell was written with no miss. The same failure in round 1 left the cell out.
     - medium
     - A failed point leaves the arc without a surrogate in every round, so the hold-out check cannot run and the cell is left out.
     - tests/test_round_loop.py, a failed validation point in round 1 and in round 2 with a made-up simulator in place of ngspice, and the rounds run to the cap with the hold-out in its own last session.
   * - 41
     - The library drift check passed an aged library written at the neighbouring stress time. The mean shifts of one, three and ten years differ by 19 to 21 %, so the drift was a sixth off, inside the quarter that the bound allows (nand3_1 A cell_rise at 2.5074 ns and 300 fF, 7.90 ps off against 11.26 ps).
     - medium
     - The aged entries at the trained grid points are also held to their own aged runs within 0.3 ps or 0.1 % of the value, which the fit meets within 0.12 of that bound on nand3_1.
     - tests/test_drift_gate.py, a library 16 % of the drift off that passes the drift rows and fails the value rows.
   * - 42
     - A cell in the aged libraries but left out of the fresh one escaped the library drift check, and ``aldrift verify`` passed.
     - medium
     - ``aldrift verify`` fails a cell that is in an aged library but not in the fresh one, and checks the drift of every aged library that holds the cell.
     - tests/test_verify_gate.py, a cell in the aged libraries and not in the fresh one.
   * - 43
     - A fast edge into a two-stage cell couples a bump onto the output ahead of the real edge, and the bench measured the slew from the first crossing. sg13g2_xnor2_1 B with A high, from an ideal edge into no load: Y rises to 0.38 V and falls back before net1 has switched, so rise_transition came out 67.02 ps against 17.79 ps for the edge itself, and fall_transition 71.99 against 25.48 ps. A 2 ps slew still gave 66.21 ps and 4 ps a clean 17.80 ps, so the fit met a 50 ps step in its box, and that arc stopped at the training cap at 8.07 times its limit.
     - high
     - Every output crossing of delay and slew is the last one before the run stops. The bump stays below 50 %, so no delay moved.
     - tests/test_output_crossing.py: the first crossing is more than twice the last on both edges, and the bench agrees with a lone deck at the last one.
   * - 44
     - The step followed the ramp, but behind an internal stage the output edge stays near 20 ps however slow the ramp. sg13g2_mux2_1 S with A0 high and A1 low at 2.5074 ns into no load ran at 10.4 ps steps and gave a rise_transition 12.5 % slow (22.42 against 19.92 ps at a sixteenth of the step), and 7.7 % slow at the grid corner of 1 fF, where signoff simulates it. The hold-out shares the deck, so it could not see this.
     - high
     - An output edge behind an internal stage whose step the ramp sets runs with a tight truncation error (reltol 1e-5, chgtol 1e-20, trtol 0.5), and the deck restores ngspice's defaults after it. A step that followed the output edge alone, as the review proposed, was as accurate but doubled the cost of a mux2_1 point (0.53 s against 0.26 s), where the tight tolerance costs 0.29 s. Both cells then agree with a sixteenth of the step within 0.071 % at eight points per arc.
     - tests/test_time_step.py: the buffered edges of each cell, the tolerance restored after a tight edge, and mux2_1 S and xnor2_1 A at 2.5074 ns into no load against a quarter of the step.
   * - 45
     - OpenSTA applies a plain IOPATH to both input edges of a non_unate arc. sg13g2_xnor2_1 with B free and A arriving at 100 ps rising and 0 ps falling, with the plain entry (60)(65) and COND entries B==1 (40)(45) and B==0 (60)(65): OpenSTA put Y rising at 160 ps, where the calculator's pairing of each edge with its own sense gives 140 ps.
     - medium
     - A pin whose enabled states have both senses gets one plain IOPATH per input edge, (posedge A) with the positive state's rise and the negative state's fall, and (negedge A) the other way round. OpenSTA then gave 140 ps with every arc annotated and no warning.
     - tests/test_calculator.py, the entries of a free xnor2 in both orders of the senses. tests/test_sdf_read.py, the arrivals of the two-stage test design against OpenSTA's report_checks on its SDF.
   * - 46
     - The stack search walked through the rail. In sg13g2_xnor2_1, when A falls with B low, net1's pull-up (XP0 and XP1) conducts and reaches Y only through VDD, yet it was put on the stack of Y, so the no-speed-up check judged two devices that carry none of Y's current.
     - low
     - A chain from a stage net to its rail must not pass through the rail itself.
     - tests/test_conducting_stack.py, the direct xnor2_1 arc on both edges.
   * - 47
     - A pin load taken from the whole-run input charge of the receiving pin's switching state counted the receiver's Miller charge, most of which comes after the driver's 50 % crossing. nand3_1 A with B and C high drew 3.75 fF, where a capacitor that gives the driver the same delay is 2.62 fF. It brought the ring from 8 % fast to 2.1 % slow, but an a22oi_1 driving four such pins (tests/cases/fanout, fan4) came out 22.0 % slow on its own delay and 10.4 % slow on the two-stage path.
     - high
     - Withdrawn before it landed. Every fanout pin loads its net with its Liberty capacitance, with which the driver of fan4 is 2.05 % slow and the path 5.36 % fast.
     - tests/test_gate_driven.py, the driver of fan4 within 5 % or 2 ps and its path within 10 % of transistor-level ngspice.
   * - 48
     - The arc bench drives each input with a linear ramp, and a gate-driven input is slower, because the receiver's own Miller charge bends the input back after its 50 % point. nand3_1 A with B and C high, driven by a22oi_1 into 3.6 fF (fan1), took 47.92 ps rising and 75.18 ps falling in ngspice, where the calculator gives 44.90 and 66.56 ps (−6.3 % and −11.5 %) at its slews, and a lone deck with a ramp of the same slew gives 45.54 and 66.86 ps. The driver's output edge is fast as well, in fan4 by 11.7 % rising and 21.3 % falling at n, and no check holds the slew of a net. The hold-out cannot see this, because it shares the ramp, and the ring runs 8 % fast against its transistor-level run.
     - high
     - Not fixed. A bench with a driver cell in front of the input would need the slew index to be the driver's output slew and a new training of every cell. The ring stays inside the specification's 10 %, and our goal of 3 % stands on signoff/pending.
     - tests/test_gate_driven.py: the fan1 stage within 5 % or 2 ps, a strict expected failure, and the size of its miss. The ring against its transistor-level run in ``aldrift verify``.
   * - 49
     - The Monte Carlo drew each stress time afresh, so its samples were not the same chips at different times. Draws at any time correlated with those at time zero at −0.018 to 0.014, the ring's Monte Carlo mean rose from 692.170 to 692.343 MHz between 3162 s and 1e4 s, and the spread of each chip's drift, which users need, could not be had.
     - medium
     - Each chip is followed through every time. A device holds the Poisson count of the latest time with an exponential shift and an arrival quantile per defect, and a defect is charged by time t when its quantile lies under N_T(t)/N_T(latest). The time-zero Gaussian comes from a stream of its own. reports/ring.csv gives each chip's drift, its mean and sigma.
     - tests/test_draw_history.py, the law of each time, chips that never recover and the time-zero part per chip. tests/test_ring.py, no chip of the ring speeding up with stress time.
   * - 50
     - The ring sigma was held to 30 % of the transistor-level Monte Carlo's, with no measured reason and three times the 10 % that the specification gives a stage sigma. A calculator that held every PMOS at its mean shift gave 0.847 of the reference and passed.
     - medium
     - The relative sigma (sigma over mean) is held to 10 %, since the same draws cancel the sampling error and the mean has its own check. The calculator then uses 0.12 of that bound.
     - tests/test_studies.py, the check at 0.847, just past 10 % on both sides, zero and double.
   * - 51
     - At ten years both sigma checks judged mostly the time-zero mismatch. The defect part is 3.8 % of a stressed PMOS's variance, and holding it at its mean moved the calculator's ring sigma by −2.4 %, so a wrong spread of the ageing went unseen.
     - medium
     - The same 100 chips run through the transistor-level ring fresh and at ten years, and the sigma of each chip's drift is held within 30 % of ngspice's.
     - tests/test_studies.py, the drift sigma check at zero, double and just past 30 % on both sides. The check itself in ``aldrift verify``.
   * - 52
     - reports/studies.md gave the transistor-level Monte Carlo mean beside the calculator's with no caveat, though at the Monte Carlo's 10 ps step every period is about 2.3 ps long.
     - low
     - The report says that the transistor-level means carry the step's 0.17 % bias and are not judged.
     - reports/studies.md.
   * - 53
     - A falling row normalised to the supply holds V/VDD, so its times fall along normalized_voltage. signoff and OpenSTA both read the index as the share of the swing made, so the falling input would hold VDD and then drop at once. nand3_1 A cell_rise at 174 ps and 39 fF (216.3 ps in the kit's table) would meet an edge that gives at most 132.6 ps, and every arc with a falling input would fail signoff's arcs check.
     - high
     - Both rows hold the share of the swing made (V/VDD rising, 1 − V/VDD falling), with times rising along every row.
     - tests/test_driver_waveform.py reads each written row back as a voltage (V = VDD·(1 − share) falling) and matches the measured pin at 20, 50 and 80 % within 1 % of the row's 20 to 80 % time. A row with falling times and a pin naming a missing group each fail. signoff's arcs items of nand3_1 on the library's waveform.
   * - 54
     - Committed ss_aged_10y could not be judged and could go stale. CI empties build/, where signoff takes the aged netlists from. A stamp of deck templates and kit files alone misses a doubled eta_mV or a changed ageing engine, and signoff's 5 % can't see it, since ten years move the tt ring by only 1.4 %.
     - medium
     - The aged netlists are committed beside the Liberty. The stamp hashes every input of the run, and CI re-runs the written-library drift check of ss_aged_10y at its four slew and load corners.
     - Not built yet: the ss corner stands on signoff/pending. The stamp test (eta_mV changed in a copy must fail) comes with ``make corners``.
   * - 55
     - An LVF table held to 1 ps or 10 % passes zero or double at a ring stage (sigma 0.965 ps), asks 0.2 % in slope at a heavy load, and passes a table with no ageing spread, since the defect part is about 4 % of a stressed device's variance. The fresh library had no sigma at all, so the sigma would jump at the first aged library.
     - medium
     - Each sigma table is held at a light and a heavy grid point to the linearised calculation within 30 %, the drift's own spread is reported apart and held to the linearised defect term, and the fresh library carries the time-zero sigma.
     - Not built yet: the LVF tables come once every part of the specification stands, with checks fed zero, double and no ageing spread.
   * - 56
     - ngspice places a breakpoint at every PWL point and cuts the step after each, so a 20-point edge could add 30 to 50 % to every run, 10 to 16 minutes of build, while the CI line counted the ramp's seconds per run. Two budget rows were stale (tt rebuild 20 min against 32 measured, three corners in 30 min against 47 of ngspice).
     - medium
     - Seconds per run and delay error were measured against the number of points before the rebuild, and 12 points were chosen from that table.
     - The point count table in doc/method.rst (reports/driver_points_tt.md), and seconds per run of every cell in reports/accuracy.md.
   * - 57
     - Times in units of the 20 to 80 % time, centred on the 50 % crossing, are read by OpenSTA as ns from a PWL start, so each row would play back as a 1 ns edge with negative times. signoff rescales each row and is unaffected.
     - low
     - Times are in ns, from each row's first point.
     - tests/test_waveform.py (every row starts at 0 and rises), tests/test_driver_waveform.py (a row's 20 to 80 % time read back from the written Liberty equals its slew within 0.1 %). OpenSTA reads the groups with no warning in signoff's liberty check. No test plays a row back through OpenSTA itself.
   * - 58
     - On the driver waveform sg13g2_mux2_1 left the library. A0 with A1 low and S low stopped at the training cap of 600 points at 1.03 of its limit, and A0 with A1 high and S low met its rounds but missed the drift bound at a hold-out pair of an aged state (cell_rise drift 0.492 ps off against a bound of 0.445 ps). With 2 validation pairs at each aged state no round had seen that drift.
     - high
     - The cap is 700 points, which allows a fifth round, and each round scores 3 validation pairs at each aged state. Both were chosen on the hold-out of seeds 70919 and 88463, so the hold-out moved to seeds 40127 and 93241. mux2_1 then met its rounds in five, with its worst hold-out at 0.56 of the limit and its worst drift at 0.44 of the bound.
     - reports/accuracy.md of the rebuild, and signoff's arcs check of mux2_1 at every tt corner.
   * - 59
     - The no-speed-up check weakened each stack device by a fixed 50 mV, but every device of sg13g2_buf_8 has a fitted box that ends below that (26.4 mV for XN1, 35.4 mV for XP1, 42.2 mV for XN0, 48.5 mV for XP0), because its wide devices have small time-zero and defect spreads. The surrogate refused the call and ``aldrift verify`` ended in a traceback.
     - high
     - The shift is 50 mV or the top of that device's box, whichever is lower. A box that holds no positive shift fails the check.
     - tests/test_speedup_check.py: a box ending at 42 mV, a box ending at or below zero, a result with no boxes, and the built surrogates of all eight cells.
   * - 60
     - The hold-out's hypercube seldom reaches the corners of the shift box. At a 2.5074 ns edge into no load, with every device at 85 % of its range towards one end or the other, the surrogate of the build before row 61 missed ngspice on six of the eight cells, by up to 7.1 times the limit (sg13g2_a22oi_1), while every hold-out gate passed. Such shifts lie far outside any draw of the ageing engine, but the surrogate claims the whole box.
     - medium
     - None in this release. Each cell's worst case found stands as a listed miss, and narrowing the box to where draws can reach, or training on its faces, is left for later work.
     - tests/test_slow_edge.py, strict expected failures with their figures.
   * - 61
     - The twelfth of the ramp held the step through the whole run, so a fast edge into a heavy load spent thousands of steps on an output edge a hundred times longer than its ramp (an ideal edge into 300 fF at the 0.5 ps floor for several nanoseconds). That cost about 0.43 s a run, where the rest of the box cost 0.1 to 0.2 s, and the CI build had no room for three more cells.
     - medium
     - The cap is the larger of a twelfth of the ramp and a 200th of the expected output edge. The driver waveform's 12 points are breakpoints, at which ngspice cuts its step, so the input edge still gets four to six time points per segment. The drive probe runs on the same rule, and its resistances moved by at most 0.04 %.
     - tests/test_time_step.py: six sg13g2_nand3_1 points and eight sg13g2_buf_8 points at a sixteenth of the step, and an ideal edge into 300 fF behind the internal stage of sg13g2_mux2_1 at zero and −20 mV, where a 100th of the output edge missed by 0.142 %.
   * - 62
     - The derate factor of a cell, the greatest over its arcs at the centre of the kit's grid, is no bound elsewhere. At ten years and p 0.5, sg13g2_inv_1 A rise drifts by 1.2266 in ngspice (105.71 to 129.66 ps) at 2.5074 ns and 1 fF, where the table gives 1.0255, and the largest drift on each cell's grid is 1.4 to 9.6 times the table's. With one factor per instance from the table, 21 of 304 enabled arc edges of the mapped alu4 design drift past it (_52_ nand2_1 A rise 1.0303 against 1.0259), and so does u1 of the six-cell path.
     - high
     - A design takes its factors from the calculator's own fresh and aged timing at each instance's own slew, load and shifts, with the aged input slews carried, per output edge, as late and early lines. The cell table keeps its definition and says in its first line that it is the value at the centre and not a bound, with the counter-example.
     - tests/test_derate.py: per-instance factors against the calculator's Timing by hand, the counter-example at 2.5074 ns and 1 fF on the surrogate, and what the table is at the centre.
   * - 63
     - The report_dcalc gate took one median over delays and slews together. Half the pairs are slews, so a Liberty copy with every cell_rise and cell_fall value 30 % high gave 23.04 % and passed (delays 32.13 %, slews 0.76 %).
     - high
     - The medians over the delays, the slews, every pair, and the delays and slews of each output edge are each held at 25 %. A copy with every cell_fall value 30 % high (24.48 % over the delays) now fails on the falling delays.
     - tests/test_dcalc.py: Liberty copies with the delays, the slews, cell_rise alone and cell_fall alone scaled by 1.3 through OpenSTA, and a figure just past 25 % with the others inside.
   * - 64
     - The committed reports/dcalc.md was the failure page of a test, because the test ran ``aldrift verify`` with the report_dcalc part not stubbed and it wrote into the checkout's reports/.
     - high
     - Every test of verify's study list stubs the derate and report_dcalc parts, and the report was written again by ``aldrift dcalc``.
     - tests/test_report.py: no committed report names a pytest or /tmp folder.
   * - 65
     - The derate floor looked only at the factor, the greatest arc, so a planted sign flip of the PMOS shift passed it on six of eight cells (sg13g2_nand3_1 at ten years and p 0.5 became 1.0037 against 1.0254), because an arc on the NMOS stack still set the factor above 1.
     - medium
     - Every arc and output edge of every cell at each stress time and probability takes the mean shifts on its conducting stack alone and must not be faster than fresh by more than 0.1 ps, which is the no-speed-up invariant itself. The floor on the factor stays.
     - tests/test_derate.py: a value 0.001 ps either side of the allowance, and the planted flip on sg13g2_nand3_1, which only the stack check catches.
   * - 66
     - Aged arcs can get faster, and only late factors were written. At ten years and p 0.5, sg13g2_inv_1 A fall goes from 147.20 to 132.97 ps (0.9034) at 2.5074 ns and 1 fF in ngspice, because the aged PMOS fights the falling output less, and sg13g2_buf_8 rise gives 0.975.
     - medium
     - Each instance also gets early lines, the least aged over fresh delay of its enabled arcs per output edge. The stack check cannot see this speed-up, because it comes from the device that does not conduct, as the specification's invariant allows.
     - tests/test_derate.py: late and early against the calculator's Timing, with unequal values in both orders.
   * - 67
     - The per-cell lines are at p 0.5 only, and a net held mostly low drifts more (sg13g2_xnor2_1 at ten years 1.0346 at p 0 against 1.0308 at p 0.5).
     - low
     - The first line of the per-cell file says it is late at p 0.5 and sends a design to the per-instance file, which takes each pin's own probability.
     - tests/test_derate.py: the first line of the --cells file.
   * - 68
     - The derated path figure compared OpenSTA on the fresh Liberty with the derate file against ngspice (+10.54 %), which mostly measured the Liberty alone. That is already 6.3 % slower than the fresh SDF, because a group without ``when`` holds the slowest side state.
     - low
     - reports/studies.md compares drift with drift, the derated path less the Liberty alone against the SDF and ngspice at ten years less fresh, and keeps the absolute figures.
     - tests/test_path.py: the drift arithmetic and a missing fresh row.
   * - 69
     - A non-unate arc set without ``when`` prints one lookup for both input edges, so 108 of 1260 report_dcalc pairs counted twice (1.30 % against 1.27 % counted once).
     - low
     - Each lookup is one pair, and two printed values of one lookup that differ fail the check.
     - tests/test_dcalc.py: two equal values merged in either order, and two different ones failing.
   * - 70
     - The architecture's Verification table gives report_dcalc on the path and the mapped design, but together they hold neither every arc nor every side state (ABC uses no sg13g2_a22oi_1 or sg13g2_buf_8 in alu4, and the path holds one arc of each of its cells).
     - low
     - A generated design holds every cell at nine slews and loads, and report_dcalc prints every arc set of each pin pair. doc/method.rst gives the design. The architecture document is not edited here.
     - tests/test_dcalc.py: the design covers every arc set of every cell in our Liberty.
