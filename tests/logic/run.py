import os
import sys
import tempfile
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
# the runner hands its own path to the simulator's python; nothing is cached in the project
sys.path[:0] = [str(HERE), str(ROOT)]
sys.dont_write_bytecode = True
from figures import FigureError, count_failures, read_figures  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def main(folder, test_filter=None):
    build = Path(folder) / "logic_build"
    figures_path = build / "figures.json"
    results = build / "results.xml"
    for stale in (figures_path, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="opal_logic", build_dir=build,
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True)
    runner.test(hdl_toplevel="opal_logic", test_module="loop_cases", build_dir=build, test_dir=build,
                results_xml=str(results), seed=1, test_filter=test_filter,
                extra_env={"LOGIC_FIGURES": str(figures_path), "PYTHONDONTWRITEBYTECODE": "1"})

    cases, failed = count_failures(results)
    figures = read_figures(figures_path) if figures_path.exists() else {}
    print(f"tests = {cases}")
    print(f"failures = {failed}")
    if "reset_unknowns" in figures:
        print(f"reset_unknowns = {figures['reset_unknowns']:g}")
    for corner in CORNERS:
        times = [value for name, value in figures.items() if name.startswith(f"cold_lock_us_{corner}_")]
        if len(times) == 3:
            print(f"cold_lock_us_{corner} = {max(times):.3f}")
    for name, value in sorted(figures.items()):
        if name != "reset_unknowns":
            print(f"{name} = {value:.4g}")
    # a figure that a test could not make is a failure, never a zero
    return 0 if "reset_unknowns" in figures else 1


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    test_filter = sys.argv[1] if len(sys.argv) > 1 else None
    try:
        if folder:
            sys.exit(main(folder, test_filter))
        with tempfile.TemporaryDirectory() as scratch:
            sys.exit(main(scratch, test_filter))
    except FigureError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
