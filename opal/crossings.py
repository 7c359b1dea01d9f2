import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .spice import ROOT

CONFIG = "signoff/crossings/opal.toml"
CROSSINGS = {
    "slow_cold": "ss devices, -40 C, vdd 1.14 V, vcc 2.375 V, slow passives and HBTs",
    "fast_hot_low": "ff devices, 125 C, vdd 1.14 V, vcc 2.375 V, fast passives and HBTs",
    "fast_devices_slow_passives": "ff MOS, fast HBTs, slow resistors and capacitors, 27 C, nominal supplies",
    "slow_devices_fast_passives": "ss MOS, slow HBTs, fast resistors and capacitors, 27 C, nominal supplies",
}
# the loop's transistor run is no block bench, and the logic and flow see no analog corner
LEFT_OUT = {"loop"}

# a long figure line ends with " and N more"
FIGURES = re.compile(r"^(?P<bench>[a-z][a-z0-9_]*) (?P<corner>[a-z][a-z0-9_]*): (?P<figures>\S+=\S+(, \S+=\S+)*)(?: and \d+ more)?$")
ROW = re.compile(r"^row (?P<name>\w[\w.+-]*), (?P<verdict>not measured|measured|met|missed)(?: on the schematic)?:?(?P<rest>.*)$")
MISMATCH = re.compile(r"^[a-z][a-z0-9_]* [a-z][a-z0-9_]* mismatch: ")


class CrossingError(RuntimeError):
    pass


def configured_benches(config_path, depth=0):
    # benches of the configuration and of every file it includes, whose paths are the project's
    if depth > 4:
        raise CrossingError(f"{config_path} includes too deeply")
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    found = []
    included = config.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        found += configured_benches(ROOT / path, depth + 1)
    return found + config.get("bench", [])


def block_benches(config_path):
    names = []
    for bench in configured_benches(config_path):
        if bench["name"] in LEFT_OUT or "no_corners" in bench:
            continue
        names.append(bench["name"])
    if not names:
        raise CrossingError(f"{config_path} lists no block bench")
    return names


def parse(text):
    figures, rows = {}, []
    for line in text.splitlines():
        found = FIGURES.match(line.strip())
        if found:
            for pair in found.group("figures").split(", "):
                name, value = pair.split("=", 1)
                figures[name] = value
            continue
        found = ROW.match(line.strip())
        if found:
            rows.append((found.group("name"), found.group("verdict"), found.group("rest").strip()))
    if not figures and not rows:
        raise CrossingError("the bench printed no figure and no row")
    return figures, rows


def other_lines(text):
    # what a run printed besides its figures, rows and mismatch summaries: a failed sample says why here
    kept = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Not a sign-off") or FIGURES.match(line) or ROW.match(line) or MISMATCH.match(line):
            continue
        kept.append(line)
    return kept


SAMPLE_ERROR = re.compile(r"error|exited with|needed|failed", re.IGNORECASE)
PRINTED_FIGURE = re.compile(r"^\w+\s*=\s*\S+$")


def sample_failures(folder, bench, corner):
    # signoff sim prints no line for a failed mismatch sample, so its logs are read for the first error;
    # a printed figure such as static_phase_error_ps = 7.7 and a solver's warning are no error
    found = []
    for sample in sorted((folder / "spec" / bench).glob(f"{corner}_sample_*")):
        for name in ("post.log", "command.log", "run.log"):
            path = sample / name
            if not path.is_file():
                continue
            lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
            lines = [line for line in lines if SAMPLE_ERROR.search(line) and not line.startswith("Warning")
                     and not PRINTED_FIGURE.match(line)]
            if lines:
                found.append(f"{sample.name}: {lines[0][:200]}")
                break
    return found


def outcome(returncode, stdout, stderr, samples=()):
    try:
        figures, rows = parse(stdout)
    except CrossingError as error:
        tail = (stdout + stderr).strip().splitlines()[-1:] or ["no output"]
        return {}, [], f"{error} (exit {returncode}: {tail[0][:160]})"
    if not returncode:
        return figures, rows, ""
    said = "; ".join(other_lines(stdout + "\n" + stderr) + list(samples))
    return figures, rows, f"exit {returncode}: {said[:600]}" if said else f"exit {returncode}, with no other line printed"


def simulate(corner, bench):
    folder = ROOT / "build" / "crossings" / f"{corner}-{bench}"
    command = ["signoff", "sim", str(ROOT / "signoff" / "crossings" / "opal.toml"), bench, "--corner", corner,
               "-j", "1", "--samples", "2", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    samples = sample_failures(folder, bench, corner) if result.returncode else []
    return corner, bench, *outcome(result.returncode, result.stdout, result.stderr, samples)


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise CrossingError("the commit of this run is unknown")
    return result.stdout.strip()


def report(results):
    lines = [
        "Crossings",
        "=========",
        "",
        "Generated by ``make crossings`` (``python3 -m opal.crossings``) from schematic runs of each block bench",
        "at the corners below, two fixed-seed mismatch samples where a row has samples. The limits are the",
        "specification's rows and the project's own rows, judged by ``signoff sim``. These runs are outside CI.",
        f"This run was made on commit {commit()}; a failure below is listed in signoff/pending under crossings.",
        "",
        "The ranges also allow fast devices at 125 C with vdd 1.26 V and vcc 2.625 V, which these runs leave out.",
        "hbt_vce_oscillator is met at tt, ss and ff, and at that crossing it is missed in bands 6 and 7, where the",
        "oscillator's follower sinks xq7 and xq8 pass 1.6 V. No bench of the project has been run there, so no",
        "figure is given, and signoff/pending lists the miss as hbt_vce_oscillator_hot.",
        "",
    ]
    for corner, description in CROSSINGS.items():
        title = f"{corner}: {description}"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "   :widths: 12 10 50", "",
                  "   * - Bench", "     - Row", "     - Result"]
        for found_corner, bench, figures, rows, failure in results:
            if found_corner != corner:
                continue
            if failure and not rows:
                lines += [f"   * - {bench}", "     - none", f"     - did not run: {failure}"]
                continue
            for name, verdict, rest in rows:
                lines += [f"   * - {bench}", f"     - {name}", f"     - {verdict}: {rest}"]
            if failure:
                lines += [f"   * - {bench}", "     - none", f"     - the bench ended with {failure}"]
            if figures:
                printed = ", ".join(f"{name} = {value}" for name, value in figures.items())
                lines += [f"   * - {bench}", "     - figures", f"     - {printed}"]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opal.crossings")
    parser.add_argument("--cores", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "crossings.rst")
    arguments = parser.parse_args(argv)
    try:
        benches = block_benches(ROOT / CONFIG)
    except (OSError, KeyError, tomllib.TOMLDecodeError, CrossingError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    jobs = [(corner, bench) for corner in CROSSINGS for bench in benches]
    with ThreadPoolExecutor(max_workers=max(1, arguments.cores)) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))
    arguments.output.write_text(report(results))
    missed = [(corner, bench) for corner, bench, _, rows, failure in results
              if failure or any(verdict not in ("met", "measured") for _, verdict, _ in rows)]
    for corner, bench in missed:
        print(f"crossings: {bench} at {corner} missed a row or did not run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
