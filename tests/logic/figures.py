import json
import math
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class FigureError(ValueError):
    pass


def unknown_bits(values):
    # values are the binary strings of the outputs, as the simulator shows them
    if not values:
        raise FigureError("no outputs read")
    count = 0
    for value in values:
        text = str(value).strip().lower()
        if not text or any(bit not in "01xz" for bit in text):
            raise FigureError(f"not a logic value: {value!r}")
        count += sum(bit not in "01" for bit in text)
    return count


def lock_time_us(release_s, lock_s):
    if release_s is None or lock_s is None:
        raise FigureError("no reset release or no lock")
    if not (math.isfinite(release_s) and math.isfinite(lock_s)) or lock_s <= release_s:
        raise FigureError(f"lock at {lock_s!r} s does not follow release at {release_s!r} s")
    return (lock_s - release_s) * 1e6


def pull_in_time(history, window):
    # history holds (time, prech, phase error or None) at each reference edge; the time runs from
    # the last fall of prech to the start of the final stretch of errors inside window
    falls = [i for i in range(1, len(history)) if history[i - 1][1] and not history[i][1]]
    if not falls:
        raise FigureError("prech never fell")
    start = falls[-1]
    settled = None
    for i in range(start, len(history)):
        error = history[i][2]
        if error is None or abs(error) >= window:
            settled = None
        elif settled is None:
            settled = i
    if settled is None:
        raise FigureError("the error ends outside the window")
    return history[settled][0] - history[start][0]


def count_failures(path):
    # every test case in cocotb's results.xml, and how many failed or errored
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FigureError(f"{path}: {error}") from error
    cases = root.findall(".//testcase")
    if not cases:
        raise FigureError(f"{path}: no test cases")
    failed = sum(1 for case in cases if case.find("failure") is not None or case.find("error") is not None)
    return len(cases), failed


def record(path, name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise FigureError(f"{name}: {value!r} is not a number")
    path = Path(path)
    figures = json.loads(path.read_text()) if path.exists() else {}
    figures[name] = value
    path.write_text(json.dumps(figures, indent=1, sort_keys=True))


def read_figures(path):
    try:
        figures = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: {error}") from error
    if not isinstance(figures, dict):
        raise FigureError(f"{path}: not a table of figures")
    for name, value in figures.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise FigureError(f"{path}: {name} = {value!r}")
    return figures


TRACE_HEADER = "time_us,bank,vctrl_v,lock"


def _trace_row(time, bank, vctrl, lock):
    if not (math.isfinite(time) and math.isfinite(vctrl)) or bank not in range(8) or lock not in (0, 1):
        raise ValueError(f"{time}, {bank}, {vctrl}, {lock}")
    return time, bank, vctrl, lock


def write_trace(path, rows, start, end):
    # rows are (time in s, bank, vctrl in V, lock) at each reference edge; those from start to end are
    # written with their time counted from start
    lines = [TRACE_HEADER]
    for time, bank, vctrl, lock in rows:
        if start <= time <= end:
            try:
                _trace_row(time, bank, vctrl, lock)
            except ValueError as error:
                raise FigureError(f"not a trace row: {error}") from None
            lines.append(f"{(time - start) * 1e6:.5f},{bank},{vctrl:.5f},{lock}")
    if len(lines) == 1:
        raise FigureError(f"no trace rows from {start!r} to {end!r} s")
    Path(path).write_text("\n".join(lines) + "\n")


def read_trace(path):
    # every row must parse, time must rise, and lock must come
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FigureError(f"{path}: {error}") from error
    if not lines or lines[0] != TRACE_HEADER:
        raise FigureError(f"{path}: the header is not {TRACE_HEADER}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            if len(fields) != 4:
                raise ValueError(line)
            row = _trace_row(float(fields[0]), int(fields[1]), float(fields[2]), int(fields[3]))
            if rows and row[0] <= rows[-1][0]:
                raise ValueError(line)
        except ValueError:
            raise FigureError(f"{path}: line {number} is not a trace row after the one before: {line!r}") from None
        rows.append(row)
    if not any(row[3] for row in rows):
        raise FigureError(f"{path}: no row with lock")
    return rows


def trace_length(path, failed):
    # the traced cold lock is one of the cases, so a run with failures may have no trace, and those
    # failures already fail the bench
    try:
        return len(read_trace(path))
    except FigureError:
        if failed:
            return None
        raise


def totals(runs):
    # runs maps rtl and netlist to (cases, failed, figures); failures add up and the worse reset counts
    missing = [name for name in ("rtl", "netlist") if name not in runs]
    if missing:
        raise FigureError(f"no run of the {' or the '.join(missing)}")
    (rtl_cases, rtl_failed, rtl_figures), (cases, failed, figures) = runs["rtl"], runs["netlist"]
    if rtl_cases != cases:
        raise FigureError(f"{rtl_cases} cases on the RTL against {cases} on the netlist")
    try:
        unknown = max(rtl_figures["reset_unknowns"], figures["reset_unknowns"])
    except KeyError:
        raise FigureError("a run without reset_unknowns") from None
    return {"tests": rtl_cases + cases, "failures": rtl_failed + failed, "reset_unknowns": unknown}
