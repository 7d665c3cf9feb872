# aldrift

aldrift predicts how the delays of IHP sg13g2 standard cells drift under bias-temperature stress. Each cell is characterised in ngspice with a threshold shift on every transistor, a surrogate of delay and slew is fitted over input slew, load and those shifts, and Liberty is written from the surrogate for OpenSTA and Yosys.

This release holds the six cells of the specification, sg13g2_nand3_1, sg13g2_a22oi_1, sg13g2_o21ai_1, sg13g2_xnor2_1, sg13g2_mux2_1 and sg13g2_buf_8, and the two cells that Yosys needs to map a design, sg13g2_inv_1 and sg13g2_nand2_1. All are built at the typical corner (mos_tt, 1.20 V, 25 °C), fresh and aged by one, three and ten years of bias-temperature stress. The ageing engine reads the team's BTI parameters from tests/cases/ageing.toml and the stress profile of the libraries from tests/cases/library_profile.toml. The calculator times a gate-level design at tt, each instance at its own threshold shifts, and writes one SDF per stress time. `aldrift ring` gives the frequency of an eleven-stage ring of nand3_1 and a22oi_1 against stress time, with its Monte Carlo spread. `aldrift verify` holds that ring, one of its stages and a six-cell path timed by OpenSTA to transistor-level ngspice. It also writes a derate table per cell, aged over fresh delay against stress time and signal probability, and holds our fresh library to the kit's through OpenSTA report_dcalc. The ss and ff corners and the other parts not built yet each stand as a row in signoff/pending.

## Commands

The commands must be run from the checkout, with `PDK_ROOT` pointing at the installed kits. `make all` and `make test` install what they need with pip.

| command | what it does |
| --- | --- |
| `make all` | characterises the cells at tt, writes the fresh and aged tt libraries and the aged netlists, and runs the hold-out and drift gates, the ring, path and spread studies, the derate tables and the report_dcalc median (`aldrift verify`), which write reports/accuracy.md, reports/misses.csv, reports/studies.md, reports/derate/ and reports/dcalc.md, and maps tests/cases/mapping/alu4.v with every Liberty under build/lib (`aldrift map`), which writes reports/mapping.md |
| `make test` | runs the tests (pytest) in two processes (pytest-xdist), some of which run ngspice |
| `make studies` | runs the transistor-level ring Monte Carlo, 100 chips fresh and at ten years, and writes reports/ring_reference.csv (`aldrift ring-reference`), then splits the fresh ring's error against ngspice stage by stage into reports/ring_split.md (`aldrift ring-split`) |

`make test` and `make studies` build first when no tt build is there, because they read the fitted library. `make all JOBS=N` runs N cells at once. Each cell is trained in rounds, one ngspice session per round, and the build prints one line per cell and round (a bar per cell on a terminal) with the points done, the round, the worst validation error and the time. Results are cached under build/cache, keyed by the SHA-256 of each deck, so a second build with the same decks simulates nothing. `make verify` after `signoff run` writes signoff's verdict and kit median into reports/accuracy.md as well.

The ring sigma gate of `aldrift verify` compares the calculator's 100 Monte Carlo chips with reports/ring_reference.csv rather than running all 200 transistor-level rings, which take about 7 minutes on 2 cores. `make studies` writes that file and is run by hand whenever the ring bench, the ageing file, the ring's profile or the kit changes, and the file is committed with that change. `aldrift verify` builds every chip's deck again and fails when a deck's SHA-256 differs from the file. It then runs chips 0, 10, ..., 90 at both times (20 runs, under a minute on 2 cores) and fails when a period moves by more than 0.01 ps, so a stale reference fails CI and is never judged against.

After a build, `aldrift sdf --verilog V --sdc S --profile P` writes one SDF per stress time of the profile under build/sdf/, for example with the test design of tests/cases/design/:

```
aldrift sdf --verilog tests/cases/design/calc_demo.v --sdc tests/cases/design/calc_demo.sdc \
    --profile tests/cases/design/profile.toml
```

tests/cases/two_stage/ holds a second design, with xnor2_1 and mux2_1 instances in each sense of their side states.

Every bench drives cell inputs with our own driver waveform, a straight ramp through two sg13g2_inv_1 recorded at the second one's output, and each Liberty file states it in `normalized_driver_waveform` groups that every input pin names. `aldrift waveform --corner tt` measures it again and writes aldrift/waveforms/tt.csv, and with `--study 12,16,20,24` it also times the arc bench against the number of points per row (reports/driver_points_tt.md). doc/method.rst describes the edge and why it replaced a straight ramp.

`aldrift verify` also times the six-cell path of tests/cases/path/, where sg13g2_nand3_1, a22oi_1, o21ai_1, xnor2_1, mux2_1 and buf_8 drive 50 fF with their side inputs held by set_case_analysis. The calculator writes the path's SDF at zero, one, three and ten years under build/path/sdf/. OpenSTA times the path on each SDF with tcl/path_checks.tcl, and ngspice runs the same chain at transistor level. The path delay must lie within 10 % of ngspice's at every time and input edge, or verify fails.

`aldrift map` maps a small design of our own, a 4-bit adder whose outputs a 4-to-1 multiplexer switches between the sum and the AND, OR and XOR of its operands, onto every Liberty that the build must have written and onto any other found under build/lib (or onto the files given with --liberty). Each mapping must use cells of that library only, be proven equivalent to the RTL, and be timed by OpenSTA with no warning. A library that fails is listed in reports/mapping.md with its cause, and the command fails. The mapping needs sg13g2_inv_1 and sg13g2_nand2_1, because ABC crashes on a library without either of them.

`aldrift derate --verilog V --sdc S --profile P` writes one Tcl file per stress time of the profile under build/derate/, for OpenSTA to apply to our fresh Liberty. Each instance gets late and early `set_timing_derate -cell_delay` lines for each output edge, from the calculator's own fresh and aged timing at the instance's own slews, loads and pin probabilities. OpenSTA's `-rise` and `-fall` name the edge at the arc's input, so an inverting arc takes its rising output's factor from the `-fall` lines. On the six-cell path at ten years this gives a drift of 10.75 and 12.16 ps from a rising and a falling input, against the SDF's 9.93 and 11.73 ps (reports/studies.md). `aldrift derate --cells` writes one late line per cell at probability 0.5 for each time of the library profile, read from reports/derate/, the worst arc and edge of the cell at the centre of the kit's grid, which is a value there and not a bound. OpenSTA reads every file written, and a warning fails the command.

`aldrift dcalc` times a design of every cell at nine slews and loads in OpenSTA with report_dcalc, once on the kit's typical Liberty and once on ours, and writes the median differences of the delays and slews to reports/dcalc.md. `aldrift verify` runs it too and fails when the median over every pair, over the delays, over the slews, or over the delays or slews of one output edge is over the specification's 25 %.

`aldrift ring` runs the calculator on the ring of tests/cases/ring/ at every stress time of its profile, at the mean shifts and over 100 seeded Monte Carlo chips followed through every time, and writes reports/ring.csv and build/reports/ring.png. Other rings can be given with --verilog, --sdc, --profile and --top.

tcl/sdf_check.tcl reads such an SDF in OpenSTA, given ALDRIFT_LIBERTY, ALDRIFT_VERILOG, ALDRIFT_TOP, ALDRIFT_SDC and ALDRIFT_SDF in the environment (`sta -no_init -exit tcl/sdf_check.tcl`). tcl/arrivals.tcl takes the same variables and prints OpenSTA's latest rise and fall arrival at every output port.

## Outputs

| path | contents |
| --- | --- |
| build/lib/tt/aldrift_tt.lib | Liberty of every cell that passed the hold-out and drift gates |
| build/lib/tt_aged_1y/, tt_aged_3y/, tt_aged_10y/ | the same cells at the mean threshold shifts of one, three and ten years, probability 0.5 on every input |
| build/netlists/CORNER/CELL.sp | aged transistor netlist of each cell at an aged corner, which signoff simulates |
| build/models/tt/ | the fitted surrogates and the measured points of each cell |
| build/sdf/DESIGN_Ts.sdf | SDF of a design after T seconds of stress, written by `aldrift sdf` |
| reports/accuracy.md | point counts, rounds, seeds, run times, the worst hold-out error of every arc and table, the worst drift error of every arc and timing group, and the bin counts of the error histograms |
| reports/misses.csv | every miss of `aldrift verify`, one row each, by source (hold-out, drift, library drift, studies, derate, report_dcalc, signoff arcs, training cap, speed-up, a check that could not run) with its measured and predicted value, error and limit, or one row of source none that says nothing missed |
| build/reports/holdout_tt.png, drift_tt.png, signoff_tt.png | histograms of the hold-out and drift errors as shares of their limits, and of the difference between the table and ngspice in signoff's arcs items per configuration, whose counts are in reports/accuracy.md |
| reports/derate/CELL.csv | the derate factor of each cell, the greatest aged over fresh delay over its arcs and edges at the centre of the kit's grid (a value there, not a bound), per stress time and signal probability (`aldrift verify`) |
| build/derate/ | set_timing_derate files of a design per stress time, late and early per instance and edge, or late per cell with `--cells` (`aldrift derate`) |
| reports/dcalc.md | the median differences between our fresh tt delays and slews and the kit's through OpenSTA report_dcalc, over every pair, by kind and by kind and output edge, with how many lookups printed twice were merged, by arc set and cell, the largest differences, and signoff's kit median of the same build where signoff had run (`aldrift verify` or `aldrift dcalc`) |
| build/dcalc/ | the design and SDC of that check, written on every run, and OpenSTA's output with each Liberty |
| reports/ring.csv | per stress time, the ring frequency at the mean shifts and its drift in %, the Monte Carlo mean and sigma of 100 chips, the mean and sigma of each chip's drift in %, the number of chips held and those outside the fitted box (`aldrift ring`) |
| reports/studies.md | the ring against transistor-level ngspice at zero, one, three and ten years, stage by stage, the ring's sigma and each chip's drift against reports/ring_reference.csv, the re-run sample of that file, the stage spread study, and the six-cell path against transistor-level ngspice at the same times, whole and stage by stage (`aldrift verify`) |
| reports/mapping.md | per Liberty, the cells that Yosys and ABC used for tests/cases/mapping/alu4.v with their area, the equivalence proof, OpenSTA's worst arrival and slack, and the seconds of each tool (`aldrift map`) |
| build/path/sdf/path_Ts.sdf | SDF of the path study after T seconds of stress (`aldrift verify`) |
| reports/ring_reference.csv | per chip and time (0 and 3.15576e8 s), the SHA-256 of the chip's own ring deck and its transistor-level period, written by `make studies` |
| build/reports/ring.png | ring frequency and each chip's drift, with their one-sigma bands, against stress time |
| aldrift/waveforms/tt.csv | our driver waveform at tt, per slew and edge the time at each share of the swing (`aldrift waveform`) |
| reports/driver_points_tt.md | seconds per run and error of the arc bench against the number of driver waveform points (`aldrift waveform --study`) |
| reports/ring_split.md | the fresh ring's stage delays from the calculator, the surrogate, the arc bench, the ring's own edge played back into a capacitor and into the next stage, and the ring itself, with the parts (slew, fit, edge shape, load, history) that add up to the ring's error (`aldrift ring-split`) |
| reports/baseline_tt.json | ngspice time of an earlier tt build, which reports/accuracy.md compares with the current one |
| libraries/ | committed copies of the fresh and aged tt libraries, compared with the rebuilt ones by signoff |

## Sign-off

The project is signed off by `signoff`, a tool installed on the machine that the project needs. `signoff run signoff/aldrift.toml` reads and simulates the fresh Liberty again on the kit's netlists (logic, liberty, arcs and the median against the kit's tables), compares the committed library with the rebuilt one, and plants the faults of tests/faults/ in a copy. `signoff run signoff/aldrift-aged.toml` does the same for the aged corners on our aged netlists, with the three faults of the ageing engine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, the one list of unmet figures and unbuilt parts. CI (.ci/run) runs both make targets and then both signoff configurations, and prints the pending list.

The locked limits files under signoff/ are copies and must not be edited there.

## Packages

Python 3.11 with numpy, scipy, scikit-learn, pandas, matplotlib, liberty-parser, pytest and pytest-xdist from PyPI, ngspice 45, OpenSTA and Yosys. All of them are served, so no substitute is used.
