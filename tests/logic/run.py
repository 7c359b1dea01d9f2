import os
import resource
import sys
import tempfile
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
# the runner hands its own path to the simulator's python; nothing is cached in the project
sys.path[:0] = [str(HERE), str(ROOT)]
sys.dont_write_bytecode = True
from cells import write_cells  # noqa: E402
from figures import FigureError, count_failures, read_figures, trace_length, totals  # noqa: E402

CORNERS = ("tt", "ss", "ff")
NETLIST = ROOT / "build" / "flow" / "opal_logic.v"
CELL_MODELS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"
TRACE = "cold_lock_trace.csv"


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(build, sources, test_filter, extra_env):
    # one design through every case: (cases, failed, figures)
    start = child_cpu()
    figures_path = build / "figures.json"
    results = build / "results.xml"
    for stale in (figures_path, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="opal_logic", build_dir=build, build_args=["-g2012"],
                     timescale=("1ns", "1ps"), always=True)
        runner.test(hdl_toplevel="opal_logic", test_module="loop_cases", build_dir=build, test_dir=build,
                    results_xml=str(results), seed=1, test_filter=test_filter,
                    extra_env={"LOGIC_FIGURES": str(figures_path), "PYTHONDONTWRITEBYTECODE": "1", **extra_env})
    except (RuntimeError, SystemExit) as error:
        raise FigureError(str(error)) from error
    print(f"cpu_s_{build.name} = {child_cpu() - start:.1f}")

    cases, failed = count_failures(results)
    figures = read_figures(figures_path) if figures_path.exists() else {}
    # a figure that a test could not make is a failure, never a zero
    if "reset_unknowns" not in figures:
        raise FigureError("no reset_unknowns")
    return cases, failed, figures


def print_figures(figures, suffix):
    for corner in CORNERS:
        times = [value for name, value in figures.items() if name.startswith(f"cold_lock_us_{corner}_")]
        if len(times) == 3:
            print(f"cold_lock_us_{corner}{suffix} = {max(times):.3f}")
    for name, value in sorted(figures.items()):
        if name != "reset_unknowns":
            print(f"{name}{suffix} = {value:.4g}")


def main(folder, netlist, test_filter=None):
    folder = Path(folder)
    trace = folder / TRACE
    trace.unlink(missing_ok=True)
    runs = {}
    errors = []

    # the RTL, then the flow's netlist on the kit's cell models
    try:
        runs["rtl"] = simulate(folder / "logic_build" / "rtl", sorted((ROOT / "rtl").glob("*.sv")), test_filter,
                               {"LOGIC_TRACE": str(trace)})
        rows = trace_length(trace, runs["rtl"][1])
        if rows is not None:
            print(f"cold_lock_trace_rows = {rows}")
    except FigureError as error:
        errors.append(f"rtl: {error}")
    try:
        if not netlist.is_file():
            raise FigureError(f"no netlist at {netlist}")
        if not os.environ.get("PDK_ROOT"):
            raise FigureError("PDK_ROOT is not set")
        build = folder / "logic_build" / "netlist"
        cells = write_cells(Path(os.environ["PDK_ROOT"]) / CELL_MODELS, build / "cells")
        runs["netlist"] = simulate(build, cells + [netlist], test_filter, {})
    except FigureError as error:
        errors.append(f"netlist: {error}")

    for name, (cases, failed, figures) in runs.items():
        print(f"tests_{name} = {cases}")
        print(f"failures_{name} = {failed}")
        print(f"reset_unknowns_{name} = {figures['reset_unknowns']:g}")

    # the sign-off figures only when both designs ran every case
    if not errors:
        try:
            for name, value in totals(runs).items():
                print(f"{name} = {value:g}")
        except FigureError as error:
            errors.append(str(error))
    for name, (_, _, figures) in runs.items():
        print_figures(figures, "" if name == "rtl" else f"_{name}")

    for error in errors:
        print(f"logic bench: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    netlist = Path(os.environ.get("LOGIC_NETLIST", NETLIST)).resolve()
    test_filter = sys.argv[1] if len(sys.argv) > 1 else None
    if folder:
        sys.exit(main(folder, netlist, test_filter))
    with tempfile.TemporaryDirectory() as scratch:
        sys.exit(main(scratch, netlist, test_filter))
