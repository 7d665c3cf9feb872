Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each finding below is a failing case that was shown against the kit files or a small run, with the change it made to the design and the test or run that covers it. Rows 12 to 15 come from a second reading of the plan and had not been simulated when they were entered. A row whose part is not built yet says so, and that part stands on signoff/pending.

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
     - `sdf_cond` is written for every kit arc that has one (signoff liberty). The SDF writer is not built yet.
   * - 3
     - The kit's `w` is the total width over fingers, but the plan took W times the finger count, so σVT came out 2.83 times too small for buf_8's output devices.
     - high
     - Gate area is w·l·m.
     - tests/test_kit.py checks buf_8 XN1's width and area. The σVT hand calculation waits for the ageing engine.
   * - 4
     - Monte Carlo draws fell outside the fitted ΔVth box, whose top ignored the heavy defect tail and the time-zero Gaussian.
     - high
     - The box runs from the 1e-6 quantile of the Gaussian to the 1 − 1e-6 quantile of the defect part plus the Gaussian, at stressed fraction 1. A call outside the box raises an error that names the device.
     - tests/test_box.py checks that a point just past the edge raises with the device's name. The box is fixed at −40 to +120 mV until the ageing engine is built.
   * - 5
     - One corner at a fixed 1 ps step took about 70 minutes on one core.
     - high
     - The maximum step follows the ramp and the expected output edge.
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
     - Not built yet (calculator).
   * - 9
     - In the ring, tied side inputs were not treated as case analysis, and the slowest a22oi state added 6.5 % to the period.
     - medium
     - A pin driven by a constant fixes the side state.
     - Not built yet (ring study).
   * - 10
     - A normal-theory standard error made the sampler's variance check fail spuriously, 46 % of the time at N_T = 0.1.
     - medium
     - The standard error of the variance uses the fourth cumulant.
     - Not built yet (ageing engine).
   * - 11
     - The SDC recorder treated get_ports as an unknown command.
     - medium
     - Object queries return the names they match.
     - Not built yet (calculator).
   * - 12
     - Tied inputs age at the default signal probability, so a ring's tied devices get a stressed fraction of 0.5 instead of 1 and their mean shift comes out 13 % low at n = 0.2.
     - high
     - A constant in the netlist sets its net's probability to 0 or 1, ahead of the profile and its default.
     - Not built yet (ageing engine and calculator). Listed on signoff/pending.
   * - 13
     - Carrying the slew of the latest arrival makes a merging path optimistic. A nand2 whose later input has a 30 ps slew hides an earlier input's 250 ps slew, and the next stage is 50 ps short.
     - medium
     - The greatest slew per net and edge over all enabled arcs is propagated apart from the latest arrival.
     - Not built yet (calculator). Listed on signoff/pending.
   * - 14
     - The spread check passes with a sigma of zero or twice the true one, because a stage sigma near 0.7 ps lies under the 1 ps floor.
     - medium
     - A second check on the same draws that catches a factor of 2, on a heavily loaded stage.
     - Not built yet (spread study). Listed on signoff/pending.
   * - 15
     - An output with no set_load (0 fF) and an input with no set_input_transition lie below the fitted box, so the calculator would refuse an ordinary netlist.
     - medium
     - Training reaches down to zero load and below the fastest output slew, and a default input ramp is defined.
     - Not built yet (calculator). Listed on signoff/pending.
