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
