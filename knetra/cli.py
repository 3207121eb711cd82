from __future__ import annotations

import argparse
import sys
from pathlib import Path


def cmd_characterise(args) -> int:
    from .characterise import run
    out, summary = run.characterise_cell(args.cell, args.corner, args.netlist, args.out, args.constraints_only, args.seed,
                                         args.delays_only)
    print(f"wrote {out}: {summary['transients']} transient runs, {summary['wall_s']:.0f} s wall")
    return 0


def cmd_sample(args) -> int:
    from .characterise import sample
    sample.rebuild(args.cell, args.corner, args.committed, args.out)
    return 0


def cmd_runcount(args) -> int:
    from .characterise import run
    for line in run.run_counts(args.cell):
        print(line)
    if Path(f"models/typ_1p20V_25C/{args.cell}.csm.json").is_file():
        from .drivers import csm
        print(f"{args.cell}: current-source tables: {csm.plan(args.cell)} transient runs per corner before refinement, "
              f"{len(csm.LEVELS_VDD) * 2} more for each table a round adds (knetra fit-csm)")
    return 0


def cmd_layers(args) -> int:
    from .kit.corners import LIMITS, corner_by_name
    from .pul import copper, report
    corner = corner_by_name(LIMITS, args.corner)
    params = copper.parameters(args.layer, args.width, args.spacing, args.lines, corner)
    print(report.text(params), end="")
    print(f"values used written to {report.write_json(params)}")
    return 0


def cmd_layers_report(args) -> int:
    from .kit.corners import LIMITS, read_corners
    from .pul import report
    magic = None
    if not args.no_magic:
        from .pul import compare_magic
        magic = compare_magic.section(read_corners(LIMITS))
    text = report.report(read_corners(LIMITS), magic)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


def cmd_cells_report(args) -> int:
    from .characterise import report
    from .kit.corners import LIMITS, read_corners
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    cold = None
    if args.cold:
        cell, corner, summary, cores, run = args.cold
        cold = report.cold_section(Path(summary), cell, corner, int(cores), run)
    out.write_text(report.report(args.cells, read_corners(LIMITS), cold=cold))
    print(f"wrote {out}")
    return 0


def cmd_library_join(args) -> int:
    from .liberty import join
    out, library, paths = join.join_corner(args.corner, args.out)
    print(f"wrote {out}: {len(library.cells)} cells from {len(paths)} libraries")
    return 0


def cmd_fit_driver(args) -> int:
    from .drivers import driver_fit
    path, section = driver_fit.write(args.cell, args.corner, Path(args.models))
    for edge, found in section["edges"].items():
        print(f"{edge}: R_D {found['r_driver_ohm']:.1f} ohm ({found['share_of_cap']:.3f} of its cap "
              f"{found['r_cap_ohm']:.1f}), C_D {found['c_driver_f'] * 1e15:.3f} fF, fit worst {found['fit_worst_over_bound']:.3f} of the bound")
    for edge, missed in section["left_out"].items():
        for quantity, found in missed.items():
            print(f"{edge}: left out: {quantity} {found['worst_over_bound']:.3f} of the bound at {found['point']}")
    print(f"wrote {path}")
    return 0


SAMPLE_HELP = ("held-out points judged: ci, CI's fixed sample (knetra/bench/heldout.py), or all; signoff/knetra.toml passes its "
               "[vars] bench_sample")


def cmd_bench_driver(args) -> int:
    from .bench import driver
    return driver.main(args.cell, args.sample)


def cmd_fit_csm(args) -> int:
    from .drivers import csm, domain
    path, section = csm.write(args.cell, args.corner, Path(args.models))
    print(f"C_out {section['c_out_f'] * 1e15:.3f} fF, fit worst {section['fit_worst_over_bound']:.3f} of the bound "
          f"over {section['fit_points']} lumped design points")
    for record in section["time_shift_checks"]:
        worst = "; ".join(f"{edge} {found['worst_over_bound']:.3f} at {found['point']}" for edge, found in record["edges"].items())
        print(f"{record['arc']}: time shift at {record['transition_ns']:g} ns (round {record['round']}, between "
              f"{record['interval_ns'][0]:g} and {record['interval_ns'][1]:g} ns): {worst}; {record['outcome']}")
    for arc, transitions in section["table_transitions_ns"].items():
        print(f"{arc}: tables at {', '.join(f'{t:g}' for t in transitions)} ns")
    for arc, edges in section["design_check"].items():
        for edge, quantities in edges.items():
            for quantity, found in quantities.items():
                print(f"{arc}, {edge}: design loads {quantity}: {found['worst_over_bound']:.3f} of the bound at {found['point']}")
    for found in section["left_out_ranges"]:
        print(f"left out: {domain.range_of(found, str(path)).text()}")
    for arc, edges in section["heldout_check"].items():
        for edge, quantities in edges.items():
            for quantity, found in quantities.items():
                print(f"{arc}, {edge}: held out {quantity}: {found['worst_over_bound']:.3f} of the bound at {found['point']}")
    for arc, edges in section["left_out"].items():
        for edge, quantities in edges.items():
            print(f"{arc}, {edge}: left out: " + "; ".join(f"{quantity} {found['worst_over_bound']:.3f} of the bound at {found['point']}"
                                                          for quantity, found in quantities.items()))
    for mode, edges in section["pair_check"].items():
        for edge, found in edges.items():
            kept = "left out of its use" if edge in section["pair_left_out"].get(mode, {}) else "kept"
            print(f"pair {mode}, victim {edge}: {found['worst_over_bound']:.3f} of the bound at {found['point']} ({kept})")
    print(f"wrote {path} ({section['tables_bytes']} bytes) and its summary: {section['transients']} table transients")
    return 0


def cmd_bench_csm(args) -> int:
    from .bench import driver_csm
    return driver_csm.main(args.cell, args.sample)


def cmd_fit_receiver(args) -> int:
    from .drivers import receiver
    path, section = receiver.fit(args.cell, args.corner, root=Path(args.models))
    for pin, edges in section["pins"].items():
        for edge, found in edges.items():
            print(f"{pin} {edge}: C_L {found['c_l_ff']:.4g} fF, worst residual {found['worst_residual_pct']:.3g}%")
    print(f"wrote {path}: {section['transients']} transient runs")
    return 0


def cmd_bench_receiver(args) -> int:
    from .bench import receiver
    return receiver.main(args.cell, args.sample)


def cmd_bench_other_load(args) -> int:
    from .bench import other_load
    return other_load.main(args.cell)


def cmd_compare_models(args) -> int:
    from .drivers import models
    committed = sorted(path for cell in args.cells for path in Path("models").glob(f"*/{cell}.json")
                       if not args.corners or path.parent.name in args.corners)
    if not committed:
        print(f"knetra: error: no committed model file of {', '.join(args.cells)} under models/", file=sys.stderr)
        return 2
    failed = 0
    for path in committed:
        built = Path(args.built) / path.relative_to("models")
        found = models.compare_files(path, built, sections=args.sections)
        compared = f" ({', '.join(args.sections)} only)" if args.sections else ""
        print(f"{path} against {built}{compared}: {'equal within 1%' if not found else f'{len(found)} differences'}")
        for line in found:
            print(f"  {line}")
        failed += bool(found)
    return 1 if failed else 0


def cmd_drivers_report(args) -> int:
    from .drivers import drivers_report
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(drivers_report.report(args.cells, args.corners))
    print(f"wrote {out}")
    return 0


def cmd_constraint_leave_out(args) -> int:
    from .characterise import constraint_proof as proof
    path = Path(args.library or f"lib/{args.corner}/{args.cell}.lib")
    command = " ".join(["knetra constraint-leave-out --cell", args.cell, "--corner", args.corner, "--table", args.table, "--reason ..."]
                       + (["--library", str(path)] if args.library else []))
    related = proof.leave_out_named(args.cell, args.table, args.reason, path, command)
    print(f"{args.cell} {args.corner} {args.table} (related {related}): left out of {path}")
    return 0


def cmd_constraint_proof(args) -> int:
    from .characterise import constraint_proof as proof
    cells = args.cell or proof.CELLS
    corners = args.corner or proof.CORNERS
    missed = []
    for corner in corners:
        for cell in cells:
            record = proof.prove_cell(cell, corner, args.library, args.tables, not args.no_definitions, args.search)
            path = proof.write_record(record, args.out_dir)
            for table in record["tables"]:
                searched = (f"worst {table['worst_over_bound']:.3f} x the bound at {table['worst_where']} {table['worst_point_ns']} ns"
                            if "worst_over_bound" in table else "no point searched")
                print(f"{cell} {corner} {table['key']}: {table['bracket_passed']} of {len(table['points'])} points within the bound "
                      f"by bracket, {table['searched']} searched ({searched}), {'passes' if table['passed'] else 'FAILS'}; "
                      f"{table['transients']} transients, {table['rounds']} rounds, resolution {table['resolution_ps']:.3f} ps")
            for key in record["absent"]:
                print(f"{cell} {corner} {key}: not in the library (left out)")
            for check in record["definition_checks"]:
                print(f"{cell} {corner} {check['key']}: definition check at {check['point_ns']} ns "
                      f"{'passes' if check['passed'] else 'FAILS'}")
            missed += proof.failures(record)
            if args.leave_out:
                for key in proof.leave_out(record):
                    print(f"{cell} {corner} {key}: left out of {record['library']}")
            print(f"wrote {path}: {record['transients']} transients ({record['cached_runs']} cached runs)", flush=True)
    for line in missed:
        print(f"MISS {line}")
    print(f"constraint proof: {'FAIL' if missed else 'pass'} ({len(missed)} misses)")
    return 1 if missed else 0


def cmd_constraints_report(args) -> int:
    from .characterise import constraints_report
    print(f"wrote {constraints_report.write(args.out, args.records)}")
    return 0


def cmd_runs_tally(args) -> int:
    from .spice.tally import tally
    found = tally(Path(args.since))
    print(f"{args.stage}: {found['runs']} fresh runs, {found['transients']} transients, "
          f"{found['cpu_s']:.0f} CPU-s of ngspice")
    return 0


def cmd_pending(args) -> int:
    from . import pending
    return pending.main([args.path], args.models)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="knetra")
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("characterise", help="characterise a cell at a corner into Liberty")
    one.add_argument("--cell", required=True)
    one.add_argument("--corner", required=True)
    one.add_argument("--netlist")
    one.add_argument("--out")
    one.add_argument("--constraints-only", action="store_true",
                     help="a flip-flop's constraint tables alone; the other groups carried over from the library at --out")
    one.add_argument("--delays-only", action="store_true",
                     help="a flip-flop's delay and transition tables alone; the constraint and capacitance groups, with their "
                          "records in the summary, carried over from the library at --out")
    one.add_argument("--seed", help="a committed library whose constraint values start the searches at its grid points")
    one.set_defaults(run=cmd_characterise)
    two = sub.add_parser("sample", help="CI's fresh sample: re-characterise some groups on the committed grids")
    two.add_argument("--cell", default="sg13g2_dfrbp_1")
    two.add_argument("--corner", default="typ_1p20V_25C")
    two.add_argument("--committed")
    two.add_argument("--out")
    two.set_defaults(run=cmd_sample)
    three = sub.add_parser("runcount", help="the count of transient runs per corner")
    three.add_argument("--cell", default="sg13g2_dfrbp_1")
    three.set_defaults(run=cmd_runcount)
    five = sub.add_parser("layers", help="per-unit-length R, C, L, M of a layer, each with its source")
    five.add_argument("--layer", required=True)
    five.add_argument("--width", type=float, required=True, help="drawn width, um")
    five.add_argument("--spacing", type=float, required=True, help="spacing, um")
    five.add_argument("--lines", type=int, default=3)
    five.add_argument("--corner", required=True)
    five.set_defaults(run=cmd_layers)
    six = sub.add_parser("layers-report", help="write reports/layers.md")
    six.add_argument("--out", default="reports/layers.md")
    six.add_argument("--no-magic", action="store_true", help="leave out the Magic extraction comparison")
    six.set_defaults(run=cmd_layers_report)
    seven = sub.add_parser("cells-report", help="write reports/cells.md")
    seven.add_argument("--out", default="reports/cells.md")
    seven.add_argument("--cells", nargs="+", default=["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1",
                                                "sg13g2_dllrq_1", "sg13g2_slgcp_1"])
    seven.add_argument("--cold", nargs=5, metavar=("CELL", "CORNER", "SUMMARY", "CORES", "RUN"),
                       help="add the cost of a characterisation on an empty run cache from its summary file")
    seven.set_defaults(run=cmd_cells_report)
    eight = sub.add_parser("library-join", help="join lib/<corner>/*.lib into one library for users")
    eight.add_argument("--corner", required=True)
    eight.add_argument("--out", help="default build/lib/<corner>/knetra_<corner>.lib")
    eight.set_defaults(run=cmd_library_join)
    proof = sub.add_parser("constraint-proof", help="prove committed constraint tables between their grid points")
    proof.add_argument("--cell", nargs="+", help="default: the three flip-flops")
    proof.add_argument("--corner", nargs="+", help="default: the three corners")
    proof.add_argument("--tables", nargs="+", metavar="PIN:KIND", help="only these tables (KIND: setup, hold, recovery, removal, min_pulse_width)")
    proof.add_argument("--library", help="the Liberty file (one cell and corner); default lib/<corner>/<cell>.lib")
    proof.add_argument("--no-definitions", action="store_true", help="leave out the definition checks")
    proof.add_argument("--leave-out", action="store_true",
                       help="rewrite the library without each table whose proof misses, naming it in the header")
    proof.add_argument("--search", action="store_true", help="search every proof point for its error (make reference), "
                       "in place of the bracket test")
    proof.add_argument("--out-dir", default="build/constraint-proof")
    proof.set_defaults(run=cmd_constraint_proof)
    drop = sub.add_parser("constraint-leave-out", help="rewrite a library without one constraint table that a check "
                          "other than the proof found missing, naming it and the miss in the header")
    drop.add_argument("--cell", required=True)
    drop.add_argument("--corner", required=True)
    drop.add_argument("--table", required=True, metavar="PIN:TIMING_TYPE:EDGE", help="as D:setup_rising:fall")
    drop.add_argument("--reason", required=True, help="the measured miss and the run that measured it")
    drop.add_argument("--library", help="default lib/<corner>/<cell>.lib")
    drop.set_defaults(run=cmd_constraint_leave_out)
    proof_report = sub.add_parser("constraints-report", help="write reports/constraints.md from the proof records")
    proof_report.add_argument("--out", default="reports/constraints.md")
    proof_report.add_argument("--records", default="build/constraint-proof")
    proof_report.set_defaults(run=cmd_constraints_report)
    tally = sub.add_parser("runs-tally", help="fresh runs, transients and ngspice CPU seconds since a stamp file")
    tally.add_argument("--since", required=True, help="a file touched when the stage began")
    tally.add_argument("--stage", default="runs", help="the name printed")
    tally.set_defaults(run=cmd_runs_tally)
    four = sub.add_parser("pending-check", help="fail on an accuracy row or a garbled row in the pending list")
    four.add_argument("path", nargs="?", default="signoff/pending")
    four.add_argument("--models", default="models", help="the model files whose recorded misses must lie in what they leave out")
    four.set_defaults(run=cmd_pending)
    fit = sub.add_parser("fit-driver", help="fit the driver model of a cell's output at a corner into models/")
    fit.add_argument("--cell", default="sg13g2_dfrbp_1")
    fit.add_argument("--corner", required=True)
    fit.add_argument("--models", default="models", help="folder of the model files")
    fit.set_defaults(run=cmd_fit_driver)
    csm_fit = sub.add_parser("fit-csm", help="build the current-source driver of a cell's output at a corner into models/")
    csm_fit.add_argument("--cell", default="sg13g2_dfrbp_1")
    csm_fit.add_argument("--corner", required=True)
    csm_fit.add_argument("--models", default="models", help="folder of the model files")
    csm_fit.set_defaults(run=cmd_fit_csm)
    csm_bench = sub.add_parser("bench-csm", help="the sign-off's current-source driver bench (run by signoff at each corner)")
    csm_bench.add_argument("--cell", default="sg13g2_dfrbp_1")
    csm_bench.add_argument("--sample", required=True, help=SAMPLE_HELP)
    csm_bench.set_defaults(run=cmd_bench_csm)
    bench = sub.add_parser("bench-driver", help="the sign-off's driver bench (run by signoff at each corner)")
    bench.add_argument("--cell", default="sg13g2_dfrbp_1")
    bench.add_argument("--sample", required=True, help=SAMPLE_HELP)
    bench.set_defaults(run=cmd_bench_driver)
    receiver_fit = sub.add_parser("fit-receiver", help="fit C_L of a cell's input pins at a corner into models/")
    receiver_fit.add_argument("--cell", default="sg13g2_dfrbp_1")
    receiver_fit.add_argument("--corner", required=True)
    receiver_fit.add_argument("--models", default="models", help="folder of the model files")
    receiver_fit.set_defaults(run=cmd_fit_receiver)
    compare = sub.add_parser("compare-models", help="compare freshly fitted model files with the committed ones")
    compare.add_argument("--built", required=True, help="folder of the fresh model files")
    compare.add_argument("--cells", nargs="+", required=True, help="the cells whose committed files were fitted afresh")
    compare.add_argument("--sections", nargs="+", help="compare only these sections (and the cell and corner)")
    compare.add_argument("--corners", nargs="+", help="compare only these corners' files")
    compare.set_defaults(run=cmd_compare_models)
    drivers = sub.add_parser("drivers-report", help="write reports/drivers.md")
    drivers.add_argument("--cells", nargs="+", default=["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1",
                                                         "sg13g2_dllrq_1", "sg13g2_slgcp_1"])
    drivers.add_argument("--corners", nargs="+", default=["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"])
    drivers.add_argument("--out", default="reports/drivers.md")
    drivers.set_defaults(run=cmd_drivers_report)
    other_bench = sub.add_parser("bench-other-load", help="the sign-off's bench of a flip-flop's clock-to-output tables with its "
                                 "other output open and at its max_capacitance (run by signoff at each corner)")
    other_bench.add_argument("--cell", required=True)
    other_bench.set_defaults(run=cmd_bench_other_load)
    receiver_bench = sub.add_parser("bench-receiver", help="the sign-off's receiver bench (run by signoff at each corner)")
    receiver_bench.add_argument("--cell", default="sg13g2_dfrbp_1")
    receiver_bench.add_argument("--sample", required=True, help=SAMPLE_HELP)
    receiver_bench.set_defaults(run=cmd_bench_receiver)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except Exception as error:  # every stage's own errors name their file or run folder
        from .characterise.grid import GridError
        from .kit.cells import FunctionError
        from .kit.corners import KitError
        from .liberty.reader import LibertyError
        from .bench.environment import BenchError
        from .drivers.driver import DriverError
        from .drivers.models import ModelError
        from .drivers.receiver import ReceiverError
        from .drivers.drivers_report import ReportError
        from .line.response import ResponseError
        from .pul.magic_check import MagicError
        from .spice.runner import RunError
        from .characterise.constraint_proof import ProofError
        if isinstance(error, (KitError, RunError, GridError, FunctionError, LibertyError, MagicError, BenchError, DriverError,
                              ModelError, ReceiverError, ReportError, ResponseError, ProofError)):
            print(f"knetra: error: {error}", file=sys.stderr)
            return 2
        raise


if __name__ == "__main__":
    sys.exit(main())
