"""The aldrift command: build, verify and report."""

import argparse
import multiprocessing
import os
import queue
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from contextlib import ExitStack
from pathlib import Path

from . import (ageing, calculator, characterise, design, driver_study, kit, liberty, ngspice, progress, report, sdc,
               sdf, waveform)
from . import mapping
from .studies import dcalc, derate, gates, ring, ring_bench, ring_reference, ring_split, spread

# the cells of the specification, then the two that Yosys needs to map a design
CELLS = ("sg13g2_nand3_1", "sg13g2_a22oi_1", "sg13g2_o21ai_1", "sg13g2_xnor2_1", "sg13g2_mux2_1", "sg13g2_buf_8",
         "sg13g2_inv_1", "sg13g2_nand2_1")


def _fit(arguments):
    from threadpoolctl import threadpool_limits

    cell, corner, build, ageing_path, profile_path, reporter = arguments
    started = time.monotonic()
    # one core per worker, for ngspice and the fit alike
    with threadpool_limits(1):
        result = characterise.fit_cell(cell, corner, Path(build), Path(ageing_path), Path(profile_path),
                                       progress=reporter)
        fitted = time.monotonic()
        # The cell's checks and tables are made here, while the other worker still trains. They go
        # to build/ beside the model, because the fitted result (70 MB for a22oi_1) is too large to
        # send back through the pool.
        report.store_cell_library(cell, corner, Path(build), result)
    return cell, {"wall_s": fitted - started, "library_s": time.monotonic() - fitted, "ngspice_s": result.seconds,
                  "cached": result.cached, "points": len(result.points), "sessions": result.sessions,
                  "longest_s": result.longest, "worker": os.getpid()}


def _run(work, jobs):
    # one job runs in this process, with no worker pool to start
    if jobs == 1:
        yield from map(_fit, work)
        return
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        yield from pool.map(_fit, work)


def session_cost(cell, corner):
    """Arcs times devices, a measure of a cell's ngspice time."""
    return len(kit.arcs_of(kit.read_cell(cell, corner))) * len(kit.read_subcircuit(cell).devices)


def _positive(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be 1 or more, not {value}")
    return value


def build(args):
    build_dir = Path(args.build)
    cells = args.cells or list(CELLS)
    for cell in cells:
        kit.read_subcircuit(cell)
        kit.read_cell(cell, args.corner)
    ageing.read_ageing(args.ageing)
    ageing.read_profile(args.profile)
    jobs = max(1, min(args.jobs or os.cpu_count() or 1, len(cells)))
    started = time.monotonic()
    timings = {}
    # the costliest cell first, so that two workers finish together; a point's time grows with
    # the device count (0.105 s for nand3_1's 6 devices, 0.23 s for mux2_1's 12)
    order = sorted(cells, key=lambda name: -session_cost(name, args.corner))
    with ExitStack() as stack:
        # workers reach the display through a manager queue, the one job in this process through a plain one
        if jobs == 1:
            events = queue.Queue()
        else:
            events = stack.enter_context(multiprocessing.Manager()).Queue()
        display = progress.Display(sys.stdout)
        display.start(events)
        stack.callback(display.stop)
        work = [(cell, args.corner, build_dir, args.ageing, args.profile, progress.Reporter(events, cell))
                for cell in order]
        for cell, timing in _run(work, jobs):
            timings[cell] = timing
            display.message(f"{cell} {args.corner}: {timing['points']} points in {timing['sessions']} sessions, "
                            f"ngspice {timing['ngspice_s']:.1f} s{' (cached)' if timing['cached'] else ''}, "
                            f"{timing['wall_s']:.1f} s in all, then {timing['library_s']:.1f} s for its tables")
    total = time.monotonic() - started
    outcome = report.finish_corner(args.corner, cells, build_dir, timings, total, jobs,
                                   command=" ".join(["aldrift", *args.argv]))
    print(f"{args.corner}: wrote {outcome.library} with {len(outcome.written)} cells; "
          f"left out {sorted(outcome.left_out) or 'none'}")
    for name, aged in outcome.aged.items():
        print(f"{name}: wrote {report.library_path(name, build_dir)} with {len(aged['written'])} cells; "
              f"left out {sorted(aged['left_out']) or 'none'}")
    return 0


def verify(args):
    if args.baseline and not Path(args.baseline).is_file():
        print(f"aldrift: baseline {args.baseline} not found", file=sys.stderr)
        return 2
    baseline = args.baseline or Path(report.REPORTS) / f"baseline_{args.corner}.json"
    problems, misses = [], []
    if args.corner == gates.CORNER:
        command = " ".join(["aldrift", *args.argv])
        problems, misses = gates.verify(args.corner, Path(args.build), args.jobs, report.REPORTS, command,
                                        Path(args.reference))
        # a study that failed without a row of its own still gets one
        misses = list(misses) or [report.Miss("studies", note=problem) for problem in problems]
        tables = derate_tables(args.corner, Path(args.build), command)
        kit_median = dcalc.verify(args.corner, Path(args.build), report.REPORTS, command)
        problems += tables.problems + kit_median.problems
        misses += report.check_misses({"derate": tables.checks, "report_dcalc": kit_median.gates})
    else:
        print("aldrift verify: the ring, path and spread studies, the derate tables and the report_dcalc median "
              f"run at {gates.CORNER} only")
    return report.verify_corner(args.corner, Path(args.build), Path(args.pending), baseline=baseline,
                                signoff=Path(args.build) / "signoff" / "aldrift" / "report.json", studies=problems,
                                study_misses=misses)


def derate_tables(corner, build, command):
    """Write the derate table of every cell and return the tables with their checks."""
    started = time.monotonic()
    tables = derate.verify(list(CELLS), corner, build, command, characterise.AGEING, characterise.PROFILE)
    failed = len(tables.problems)
    print(f"aldrift verify: {len(tables.paths)} derate tables under {derate.FOLDER}, {len(tables.checks)} factors "
          f"and stack floors checked, {failed} failed, in {time.monotonic() - started:.1f} s")
    if tables.tables:
        cell, stress_time, probability, nearest = derate.least_margin(tables.tables)
        print(f"aldrift verify: the stack delay nearest its floor is {cell} {nearest.arc} {nearest.edge} at "
              f"{stress_time:.6g} s, p {probability:.1f}, {nearest.change_ps:+.4f} ps against the fresh "
              f"{nearest.fresh * 1e3:.3f} ps")
    return tables


def write_derate(args):
    started = time.monotonic()
    command = " ".join(["aldrift", *args.argv])
    liberty = Path(args.build) / "lib" / args.corner / f"aldrift_{args.corner}.lib"
    if args.cells:
        profile = ageing.read_profile(args.profile or characterise.PROFILE)
        paths = derate.write_cells(list(CELLS), profile, command, Path(args.out), Path(args.tables))
        outputs = [derate.sta_read(liberty, path) for path in paths]
    else:
        missing = [name for name in ("verilog", "sdc", "profile") if not getattr(args, name)]
        if missing:
            print(f"aldrift derate: --{', --'.join(missing)} needed, or --cells", file=sys.stderr)
            return 2
        found = derate.design_factors(args.verilog, args.sdc, args.profile, args.ageing, args.corner,
                                      Path(args.build), top=args.top)
        paths = derate.write_design(found, command, Path(args.out))
        outputs = [derate.sta_read(liberty, path, args.verilog, found.design.name) for path in paths]
        if found.idle:
            print(f"{len(found.idle)} instances have no enabled arc and get no line: {', '.join(found.idle)}")
        if found.lineless:
            print(f"{len(found.lineless)} instance edges start no enabled arc and get no line: "
                  + ", ".join(f"{name} -{edge}" for name, edge in found.lineless))
    for path in paths:
        print(f"wrote {path}")
    print(f"{len(paths)} derate files, {len(outputs)} read by OpenSTA with no warning, in "
          f"{time.monotonic() - started:.1f} s")
    return 0


def dcalc_check(args):
    study = dcalc.verify(args.corner, Path(args.build), report.REPORTS, " ".join(["aldrift", *args.argv]))
    for problem in study.problems:
        print(f"aldrift dcalc: FAIL {problem}", file=sys.stderr)
    if not study.error:
        figures = ", ".join(f"{gate.measured:.2f} % over {len(dcalc.of_kind(study.pairs, kind))} {name}"
                            for (kind, name), gate in zip(dcalc.FIGURES.items(), study.gates))
        print(f"aldrift dcalc: median error {figures} ({study.merged['ours']} values of ours and "
              f"{study.merged['kit']} of the kit's merged as printed twice), "
              f"limit {dcalc.LIMIT_PCT:g} % each; wrote {Path(report.REPORTS) / dcalc.REPORT}")
    return 1 if study.problems else 0


def write_ring_reference(args):
    subject = gates.read_case(gates.CORNER, Path(args.build), ageing_path=args.ageing)
    entries, seconds, wall = ring_reference.write(subject, gates.CORNER, Path(args.build), args.jobs, Path(args.out),
                                                  command=" ".join(["aldrift", *args.argv]))
    print(f"wrote {args.out}: {len(entries)} ring runs, {seconds:.1f} s of ngspice, {wall:.1f} s on {args.jobs} "
          "sessions side by side")
    return 0


def write_ring_split(args):
    result = ring_split.study(Path(args.build), Path(args.build) / "split", jobs=args.jobs)
    text = ring_split.report_text(result)
    Path(args.out).write_text(f"<!-- generated by `aldrift {' '.join(args.argv)}` from the fitted models of this "
                              "build; do not edit -->\n\n" + text)
    print(text)
    return 0


def write_sdf(args):
    started = time.monotonic()
    paths = calculator.design_sdfs(args.verilog, args.sdc, args.profile, args.ageing, args.corner, Path(args.build),
                                   Path(args.out), top=args.top)
    for path in paths:
        print(f"wrote {path}")
    print(f"{len(paths)} SDF files in {time.monotonic() - started:.1f} s")
    return 0


def ring_frequency(args):
    case = {"verilog": args.verilog, "sdc": args.sdc, "profile": args.profile, "top": args.top}
    _, points, seconds = ring.run(case, args.ageing, args.corner, Path(args.build), Path(args.csv), Path(args.plot),
                                  command=" ".join(["aldrift", *args.argv]))
    for point in points:
        samples = point.spread
        print(f"{point.time:10.6g} s  {point.frequency / 1e6:9.3f} MHz  drift {point.drift_pct:+7.3f} %  "
              f"Monte Carlo {samples.mean / 1e6:9.3f} MHz sigma {samples.sigma / 1e6:7.4f} MHz, "
              f"drift {point.drift_mean:+7.3f} % sigma {point.drift_sigma:.4f} % "
              f"over {samples.count} of {samples.samples} samples"
              + (f", outside the box: {' '.join(map(str, samples.missed_samples))}" if samples.misses else ""))
    print(f"wrote {args.csv} and {args.plot} in {seconds:.1f} s")
    return 0


def driver_waveform(args):
    command = "aldrift " + " ".join(args.argv)
    records = waveform.record(args.corner, Path(args.build) / "waveform" / args.corner)
    if args.study:
        rows = driver_study.run(args.corner, records, args.study, Path(args.build), args.jobs)
        path = Path(report.REPORTS) / f"driver_points_{args.corner}.md"
        path.write_text(driver_study.report_text(rows, command))
        print(path.read_text())
    path = waveform.write_table(waveform.build_table(args.corner, records, args.points), command)
    print(f"aldrift waveform: {path}")
    return 0


def map_libraries(args):
    try:
        libraries = [Path(path) for path in args.liberty] if args.liberty else mapping.built_libraries(args.build)
    except mapping.MappingError as error:
        print(f"aldrift map: {error}", file=sys.stderr)
        return 2
    results = mapping.map_all(libraries, Path(args.build) / "mapping")
    text = mapping.report_text(results, " ".join(["aldrift", *args.argv]))
    Path(args.out).write_text(text)
    print(text)
    failed = [result for result in results if result.error]
    for result in failed:
        print(f"aldrift map: {result.error}", file=sys.stderr)
    return 1 if failed else 0


def _counts(text):
    try:
        counts = [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of whole numbers") from None
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aldrift")
    sub = parser.add_subparsers(dest="command", required=True)
    build_parser = sub.add_parser("build", help="characterise cells at a corner and write its Liberty")
    build_parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNER_LIBERTY))
    build_parser.add_argument("--cells", nargs="*")
    build_parser.add_argument("--jobs", type=_positive)
    build_parser.add_argument("--build", default="build")
    build_parser.add_argument("--ageing", default=str(characterise.AGEING), help="ageing file, TOML")
    build_parser.add_argument("--profile", default=str(characterise.PROFILE),
                              help="stress profile of the written libraries, TOML")
    build_parser.set_defaults(handler=build)
    verify_parser = sub.add_parser("verify", help="the hold-out gate of a built corner")
    verify_parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNER_LIBERTY))
    verify_parser.add_argument("--build", default="build")
    verify_parser.add_argument("--pending", default="signoff/pending")
    verify_parser.add_argument("--jobs", type=_positive, default=2, help="ngspice sessions side by side in the studies")
    verify_parser.add_argument("--baseline", help="timing of an earlier build, JSON (default reports/baseline_CORNER.json)")
    verify_parser.add_argument("--reference", default=str(ring_reference.PATH),
                               help="transistor-level ring Monte Carlo that the ring sigma is held to, CSV")
    verify_parser.set_defaults(handler=verify)
    dcalc_parser = sub.add_parser("dcalc", help="our fresh Liberty against the kit's through OpenSTA report_dcalc, "
                                  "the part of aldrift verify that needs no ngspice")
    dcalc_parser.add_argument("--corner", default=dcalc.CORNER, choices=[dcalc.CORNER])
    dcalc_parser.add_argument("--build", default="build")
    dcalc_parser.set_defaults(handler=dcalc_check)
    reference_parser = sub.add_parser("ring-reference",
                                      help="the transistor-level ring Monte Carlo that aldrift verify re-runs a tenth of")
    reference_parser.add_argument("--build", default="build")
    reference_parser.add_argument("--jobs", type=_positive, default=2, help="ngspice sessions side by side")
    reference_parser.add_argument("--ageing", default=str(characterise.AGEING), help="ageing file, TOML")
    reference_parser.add_argument("--out", default=str(ring_reference.PATH))
    reference_parser.set_defaults(handler=write_ring_reference)
    split_parser = sub.add_parser("ring-split", help="the fresh ring's error against ngspice, stage by stage, in parts")
    split_parser.add_argument("--build", default="build")
    split_parser.add_argument("--jobs", type=_positive, default=2, help="ngspice sessions side by side")
    split_parser.add_argument("--out", default=str(Path(report.REPORTS) / "ring_split.md"))
    split_parser.set_defaults(handler=write_ring_split)
    sdf_parser = sub.add_parser("sdf", help="per-instance aged delays of a design, one SDF per stress time")
    sdf_parser.add_argument("--verilog", required=True, help="gate-level netlist")
    sdf_parser.add_argument("--sdc", required=True)
    sdf_parser.add_argument("--profile", required=True, help="stress profile of the design, TOML")
    sdf_parser.add_argument("--ageing", default=str(characterise.AGEING), help="ageing file, TOML")
    sdf_parser.add_argument("--top", help="top module (default: the one Yosys finds)")
    sdf_parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNER_LIBERTY))
    sdf_parser.add_argument("--build", default="build")
    sdf_parser.add_argument("--out", default="build/sdf")
    sdf_parser.set_defaults(handler=write_sdf)
    derate_parser = sub.add_parser("derate", help="set_timing_derate lines per instance of a design (late and "
                                   "early on each edge), or per cell (late), one file per stress time")
    derate_parser.add_argument("--cells", action="store_true",
                               help="one late line per cell at the library's probability, from the derate tables")
    derate_parser.add_argument("--verilog", help="gate-level netlist")
    derate_parser.add_argument("--sdc")
    derate_parser.add_argument("--profile", help="stress profile, TOML (with --cells, default the library's)")
    derate_parser.add_argument("--ageing", default=str(characterise.AGEING), help="ageing file, TOML")
    derate_parser.add_argument("--top", help="top module (default: the one Yosys finds)")
    derate_parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNER_LIBERTY))
    derate_parser.add_argument("--build", default="build")
    derate_parser.add_argument("--tables", default=str(derate.FOLDER), help="folder of the derate tables, CSV")
    derate_parser.add_argument("--out", default="build/derate")
    derate_parser.set_defaults(handler=write_derate)
    ring_parser = sub.add_parser("ring", help="ring frequency and its Monte Carlo spread against stress time")
    ring_parser.add_argument("--verilog", default=str(ring.RING_CASE["verilog"]))
    ring_parser.add_argument("--sdc", default=str(ring.RING_CASE["sdc"]))
    ring_parser.add_argument("--profile", default=str(ring.RING_CASE["profile"]), help="stress profile, TOML")
    ring_parser.add_argument("--top", default=ring.RING_CASE["top"])
    ring_parser.add_argument("--ageing", default=str(characterise.AGEING), help="ageing file, TOML")
    ring_parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNER_LIBERTY))
    ring_parser.add_argument("--build", default="build")
    ring_parser.add_argument("--csv", default=str(Path(report.REPORTS) / "ring.csv"))
    ring_parser.add_argument("--plot", default="build/reports/ring.png")
    ring_parser.set_defaults(handler=ring_frequency)
    waveform_parser = sub.add_parser("waveform", help="measure our driver waveform and write its table")
    waveform_parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNER_LIBERTY))
    waveform_parser.add_argument("--build", default="build")
    waveform_parser.add_argument("--points", type=_positive, default=waveform.POINTS, help="points per row")
    waveform_parser.add_argument("--study", type=_counts,
                                 help="point counts to time against a dense playback, for example 6,8,12")
    waveform_parser.add_argument("--jobs", type=_positive, default=2)
    waveform_parser.set_defaults(handler=driver_waveform)
    map_parser = sub.add_parser("map", help="map a small design with every built Liberty, prove it and time it")
    map_parser.add_argument("--liberty", action="append", help="a Liberty to map with (default: all under build/lib)")
    map_parser.add_argument("--build", default="build")
    map_parser.add_argument("--out", default=str(Path(report.REPORTS) / "mapping.md"))
    map_parser.set_defaults(handler=map_libraries)
    args = parser.parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)
    try:
        return args.handler(args)
    except (kit.KitError, characterise.CharacterisationError, liberty.LibertyError, ageing.AgeingError,
            calculator.CalculatorError, design.DesignError, sdc.SdcError, sdf.SdfError, ngspice.SimulationError,
            ring_bench.RingBenchError, ring_reference.RingReferenceError, ring_split.SplitError, spread.SpreadError,
            gates.StudyError, waveform.WaveformError, derate.DerateError) as error:
        print(f"aldrift: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
