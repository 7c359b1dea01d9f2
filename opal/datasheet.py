import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fit, measure, netlist, plots
from .characterise import FREF, N, figures

CARRIER = N * FREF
BAND = (1e4, 1e8)
LONG_TERM = (1000, 10000)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CHAPTER = "Chapter 2: Jitter and phase noise"
# what a row's figure holds and leaves out, beside the row's own description
ROW_NOTES = {
    "static_phase_error": "The figure holds for ref driven as fb is, by an inverter the size of div8's output stage "
                          "with 10 fF of wire. A sharper reference edge moves the error.",
    "reference_spur": "The model holds only the static error's charge and leaves out the pump's switching ripple, so "
                      "it understates the spur.",
    "hbt_vce_oscillator": "Missed at fast devices, 125 C and high supplies in bands 6 and 7, a crossing that no bench "
                          "runs (signoff/pending, hbt_vce_oscillator_hot).",
}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTORS = {"rppd", "rhigh", "rsil"}
WIRING = {"cparasitic"}
# footprint rules of the area estimate, in um
MOS_DIFFUSION = 0.6
HBT_PITCH = 5.8
MIM_BORDER = 1.0


class DatasheetError(RuntimeError):
    pass


@dataclass
class Spec:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    about: str
    stretch: bool
    own: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Figure:
    row: str
    corner: str
    conditions: str
    sample: int | None
    value: float
    unit: str
    netlist: str

    @property
    def where(self):
        return ", ".join(part for part in (self.corner, self.conditions.replace(" ", ", ")) if part)

    @property
    def place(self):
        return self.where + (f", sample {self.sample}" if self.sample is not None else "")


@dataclass
class Config:
    name: str
    specs: list
    corners: dict
    benches: dict
    cells: set
    extracted: set


# configuration and run files

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error


def load_config(root, name):
    own = read_toml(root / "signoff" / f"{name}.toml")
    limits = read_toml(root / own["include"]) if "include" in own else {}

    specs = []
    for table, is_own in ((limits, False), (own, True)):
        for row in table.get("spec", []):
            try:
                spec = Spec(row["name"], row["figure"], row.get("min"), row.get("max"), row.get("unit", ""),
                            row.get("about", row["name"]), bool(row.get("stretch", False)), is_own)
            except KeyError as missing:
                raise DatasheetError(f"signoff/{name}.toml: a [[spec]] row without {missing}") from None
            if spec.low is None and spec.high is None:
                raise DatasheetError(f"signoff/{name}.toml: {spec.name} has neither min nor max")
            specs.append(spec)

    corners = {}
    for corner in limits.get("corner", []) + own.get("corner", []):
        try:
            corners[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]),
                                       "vcc": float(corner["params"]["vcc"]), "temp": corner["temp"],
                                       "passives": corner.get("res", "typical")}
        except KeyError as missing:
            raise DatasheetError(f"signoff/{name}.toml: corner {corner.get('name')} has no {missing}") from None

    library = own.get("library", {})
    cells = set(library.get("cells", []))
    extracted = {cell["name"] for cell in own.get("cell", []) if "extracted" in cell}
    if "extracted" in library:
        extracted |= cells
    benches = {bench["name"]: bench for bench in own.get("bench", [])}
    return Config(name, specs, corners, benches, cells, extracted)


def read_values(path, config):
    try:
        rows = list(csv.reader(Path(path).read_text().splitlines()))
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    names = {spec.name for spec in config.specs}
    found = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(row)} fields")
        name, where, value, unit, source = row
        if name not in names:
            raise DatasheetError(f"{path}: line {number}: {name} is no row of signoff/{config.name}.toml")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}: line {number}: {value}")
        if source not in ("schematic", "layout", "configured"):
            raise DatasheetError(f"{path}: line {number}: unknown netlist {source!r}")
        words = where.split()
        if not words or words[0] not in config.corners:
            raise DatasheetError(f"{path}: line {number}: {where!r} names no corner of the configuration")
        sample = None
        if len(words) >= 3 and words[-2] == "sample":
            if not words[-1].isdigit():
                raise DatasheetError(f"{path}: line {number}: sample {words[-1]!r}")
            sample = int(words[-1])
            words = words[:-2]
        found.append(Figure(name, words[0], " ".join(words[1:]), sample, number_value, unit, source))
    return found


def read_statuses(path, specs):
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip().startswith("|")]
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(rows) < 2 or rows[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    body = rows[2:]
    if len(body) != len(specs):
        raise DatasheetError(f"{path}: {len(body)} rows for {len(specs)} rows of the configuration")
    statuses = {}
    for spec, row in zip(specs, body):
        if len(row) != len(TABLE_HEADER) or row[0] != spec.about:
            raise DatasheetError(f"{path}: the row for {spec.name} reads {row[0]!r}")
        statuses[spec.name] = row[-1]
    return statuses


def read_report(path, name):
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    for key in ("version", "name", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    if report["name"] != name:
        raise DatasheetError(f"{path}: the report of {report['name']}, not {name}")
    try:
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    except (KeyError, TypeError):
        raise DatasheetError(f"{path}: no spec items") from None
    return report, items


def printed(path, names):
    try:
        found = figures(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: prints no {', '.join(missing)}")
    return {name: found[name][-1] for name in names}


def git(root, *arguments):
    try:
        result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)} in {root}: {error}") from error
    return result.stdout


def changed_inputs(root, commit, inputs):
    # build outputs are not in git, so only the tracked inputs are compared
    tracked = set(git(root, "ls-tree", "-r", "--name-only", commit).decode().splitlines())
    checked, changed = 0, []
    for path, digest in sorted(inputs.items()):
        if path not in tracked:
            continue
        checked += 1
        if hashlib.sha256(git(root, "show", f"{commit}:{path}")).hexdigest() != digest:
            changed.append(path)
    return checked, changed


# limits and sources

def margin(value, low=None, high=None):
    # positive inside the limit, in the row's unit
    if low is None and high is None:
        raise DatasheetError("a limit needs a min or a max")
    distances = []
    if high is not None:
        distances.append(high - value)
    if low is not None:
        distances.append(value - low)
    return min(distances)


def worst(found, low=None, high=None):
    if not found:
        raise DatasheetError("no figure to pick from")
    return min(found, key=lambda figure: margin(figure.value, low, high))


def limit_text(spec):
    unit = f" {spec.unit}" if spec.unit else ""
    if spec.low is not None and spec.high is not None:
        if spec.low == spec.high:
            return f"exactly {number(spec.low)}{unit}"
        return f"{number(spec.low)} to {number(spec.high)}{unit}"
    if spec.high is not None:
        return f"at most {number(spec.high)}{unit}"
    return f"at least {number(spec.low)}{unit}"


def held_cells(root, config, bench):
    entry = config.benches.get(bench, {})
    if "cell" in entry:
        cells = entry["cell"]
        return set([cells] if isinstance(cells, str) else cells)
    if "deck" not in entry:
        return set()
    try:
        models = netlist.top_level_models((root / entry["deck"]).read_text())
    except OSError as error:
        raise DatasheetError(f"{entry['deck']}: {error}") from error
    held = models & config.cells
    if "opal_top" in models:
        held |= config.cells
    return held


def source_text(root, config, spec, figure):
    bench = spec.bench
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL and the flow's routed netlist around the model, logic bench"
    if bench == "flow":
        return "routed logic, stock OpenROAD flow, flow bench"
    held = held_cells(root, config, bench)
    if figure.netlist == "layout":
        kind = "extracted layout"
    elif figure.netlist == "configured":
        # a configured run takes each cell as the configuration gives it, so every cell it holds needs an extraction
        if not held or not held <= config.extracted:
            raise DatasheetError(f"{spec.name}: a configured netlist, but {bench} holds cells with no extraction")
        kind = "extracted layout"
    else:
        kind = "schematic"
        drawn = sorted(held & config.extracted)
        if drawn:
            kind += ", extracted " + " and ".join(drawn)
    return f"{kind}, {bench} bench"


# jitter from phase noise

def phase_density(level_dbc):
    # one-sided S_phi in rad^2/Hz from single-sideband L in dBc/Hz
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10)


def _kernel_integral(offsets, level_dbc, kernel, span, band):
    offsets = np.asarray(offsets, dtype=float)
    level = np.asarray(level_dbc, dtype=float)
    if offsets.ndim != 1 or offsets.shape != level.shape or offsets.size < 2:
        raise DatasheetError("offsets and levels must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(level))) or np.any(np.diff(offsets) <= 0):
        raise DatasheetError("offsets must rise and every value be finite")
    low, high = band
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise DatasheetError(f"offsets cover {offsets[0]:g} to {offsets[-1]:g} Hz, short of {low:g} to {high:g}")

    # the kernel repeats every 1/span in offset, so a linear grid takes 64 points a repeat and a
    # logarithmic one covers the low offsets
    count = max(2000, math.ceil((high - low) * span * 64))
    grid = np.union1d(np.geomspace(low, high, 4000), np.linspace(low, high, count + 1))
    density = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(phase_density(level))))
    return float(np.trapezoid(density * kernel(grid), grid))


def cycle_jitter(offsets, level_dbc, cycles, carrier=CARRIER, band=BAND):
    # rms spread of the time that a number of whole cycles spans; one cycle gives the period jitter
    if cycles < 1 or carrier <= 0:
        raise DatasheetError("cycles and carrier must be positive")
    span = cycles / carrier
    integral = _kernel_integral(offsets, level_dbc, lambda f: np.sin(np.pi * f * span) ** 2, span, band)
    return math.sqrt(4 * integral) / (2 * np.pi * carrier)


def cycle_to_cycle_jitter(offsets, level_dbc, carrier=CARRIER, band=BAND):
    if carrier <= 0:
        raise DatasheetError("the carrier must be positive")
    period = 1 / carrier
    integral = _kernel_integral(offsets, level_dbc, lambda f: np.sin(np.pi * f * period) ** 4, period, band)
    return math.sqrt(16 * integral) / (2 * np.pi * carrier)


def absolute_jitter(offsets, level_dbc, carrier=CARRIER, band=BAND):
    integral = _kernel_integral(offsets, level_dbc, np.ones_like, 0.0, band)
    return math.sqrt(integral) / (2 * np.pi * carrier)


def read_phase_noise(path):
    try:
        offsets, sources = plots.read_phase_noise(path)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from error
    if "sum" not in sources:
        raise DatasheetError(f"{path}: no sum_dbc_hz column")
    if offsets[0] > BAND[0] * (1 + 1e-9) or offsets[-1] < BAND[1] * (1 - 1e-9) or np.any(np.diff(offsets) <= 0):
        raise DatasheetError(f"{path}: offsets do not rise over {BAND[0]:g} to {BAND[1]:g} Hz")
    return offsets, sources


def jitter_table(spec_folder, corners):
    table = {}
    for corner in corners:
        offsets, sources = read_phase_noise(spec_folder / "model" / corner / "phase_noise.csv")
        level = sources["sum"]
        table[corner] = {
            "absolute": absolute_jitter(offsets, level),
            "period": cycle_jitter(offsets, level, 1),
            "cycle_to_cycle": cycle_to_cycle_jitter(offsets, level),
            **{f"long_{cycles}": cycle_jitter(offsets, level, cycles) for cycles in LONG_TERM},
        }
    return table


# power

def active_power(spec_folder, corners):
    names = ("oscillator", "div1", "div2", "conv", "retime", "div8", "buffer", "rest", "total", "band")
    rows = {name: {} for name in names}
    for corner, supplies in corners.items():
        vdd, vcc = supplies["vdd"], supplies["vcc"]
        loop = printed(spec_folder / "loop" / corner / "command.log", ["band", "active_power_mw"])
        band = int(loop["band"])
        ends = [f"icc_band{band}_300_ma", f"icc_band{band}_840_ma"]
        osc = printed(spec_folder / "osc" / corner / "run.log", ends)
        divider = printed(spec_folder / "divider" / corner / "run.log",
                          ["div1_vcc_ua", "div2_vcc_ua", "conv_vcc_ua", "conv_vdd_ua", "retime_vdd_ua", "div8_vdd_ua"])
        buffer = printed(spec_folder / "buffer" / corner / "run.log", ["icc_ma"])

        rows["div1"][corner] = divider["div1_vcc_ua"] * vcc * 1e-3
        rows["div2"][corner] = divider["div2_vcc_ua"] * vcc * 1e-3
        rows["conv"][corner] = (divider["conv_vcc_ua"] * vcc + divider["conv_vdd_ua"] * vdd) * 1e-3
        rows["retime"][corner] = divider["retime_vdd_ua"] * vdd * 1e-3
        rows["div8"][corner] = divider["div8_vdd_ua"] * vdd * 1e-3
        rows["buffer"][corner] = buffer["icc_ma"] * vcc
        # the osc deck's vcc current holds the bias cell, the first divider and the buffer beside the oscillator
        rows["oscillator"][corner] = np.mean([osc[name] for name in ends]) * vcc - rows["div1"][corner] \
            - rows["buffer"][corner]
        rows["total"][corner] = loop["active_power_mw"]
        listed = sum(rows[name][corner] for name in ("oscillator", "div1", "div2", "conv", "retime", "div8", "buffer"))
        rows["rest"][corner] = loop["active_power_mw"] - listed
        rows["band"][corner] = band
    return rows


def standby_power(spec_folder, corners):
    rows = {name: {} for name in ("bias_vcc", "bias_vdd", "rest_vcc", "rest_vdd", "total")}
    for corner, supplies in corners.items():
        bias = printed(spec_folder / "bias" / corner / "run.log", ["standby_vcc_ua", "standby_vdd_ua"])
        whole = printed(spec_folder / "standby" / corner / "post.log", ["vdd_power_mw", "vcc_power_mw", "power_mw"])
        rows["bias_vcc"][corner] = bias["standby_vcc_ua"] * supplies["vcc"] * 1e-3
        rows["bias_vdd"][corner] = bias["standby_vdd_ua"] * supplies["vdd"] * 1e-3
        rows["rest_vcc"][corner] = whole["vcc_power_mw"] - rows["bias_vcc"][corner]
        rows["rest_vdd"][corner] = whole["vdd_power_mw"] - rows["bias_vdd"][corner]
        rows["total"][corner] = whole["power_mw"]
    return rows


# area

def device_area(model, parameters):
    # footprint in um^2 and whether it is a MIM plate, or None for wiring estimates
    if model in WIRING:
        return None

    def size(key, default=None):
        if key not in parameters:
            if default is None:
                raise DatasheetError(f"{model} without {key}")
            return default
        return netlist.spice_number(parameters[key])

    copies = size("m", 1.0)
    if model in MOS:
        return copies * size("w") * 1e6 * (size("l") * 1e6 + MOS_DIFFUSION), False
    if model == "npn13G2":
        return copies * size("nx", 1.0) * HBT_PITCH**2, False
    if model in RESISTORS:
        return copies * size("w") * size("l") * 1e12, False
    if model == "cap_cmim":
        return copies * (size("w") * 1e6 + 2 * MIM_BORDER) * (size("l") * 1e6 + 2 * MIM_BORDER), True
    raise DatasheetError(f"no footprint rule for {model}")


def block_areas(root, cells):
    text = "\n".join(path.read_text() for path in sorted((root / "spice").glob("*.sp")))
    try:
        subcircuits = netlist.sized_subcircuits(text)
        placed = [model for _, model, _ in subcircuits["opal_top"] if model in cells]
        areas = {}
        for cell in sorted(set(placed)):
            plates = others = 0.0
            count = 0
            for _, model, parameters in netlist.flat_devices(subcircuits, cell):
                found = device_area(model, parameters)
                if found is None:
                    continue
                count += 1
                if found[1]:
                    plates += found[0]
                else:
                    others += found[0]
            areas[cell] = {"instances": placed.count(cell), "devices": count, "plates": plates, "others": others}
    except (KeyError, netlist.NetlistError) as error:
        raise DatasheetError(f"spice/: {error}") from error
    return areas


# reStructuredText

def number(value, digits=4):
    if value == 0:
        return "0"
    if 1e4 <= abs(value) < 1e7:
        return f"{value:.0f}"
    return f"{value:.{digits}g}"


def escape(text):
    text = str(text).replace("\\", "\\\\")
    for mark in "*`|":
        text = text.replace(mark, "\\" + mark)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(caption, header, rows, widths=None):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (escape(cell) if str(cell) else "\\ "))
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    return [text, ""]


def figure_block(image, alt, caption):
    return [f".. figure:: {image}", f"   :alt: {alt}", "", "   " + caption, ""]


# the datasheet

class Datasheet:
    def __init__(self, folder, doc, label):
        self.folder = Path(folder)
        self.spec_folder = self.folder / "opal" / "spec"
        self.root = self.folder.resolve().parent.parent
        self.doc = Path(doc)
        self.label = label
        for path in (self.root / "signoff" / "opal.toml", self.folder / "opal" / "report.json",
                     self.folder / "buffer" / "report.json"):
            if not path.is_file():
                raise DatasheetError(f"{path} is missing")

        self.opal = load_config(self.root, "opal")
        self.buffer = load_config(self.root, "buffer")
        self.corners = self.opal.corners
        self.report, self.items = read_report(self.folder / "opal" / "report.json", "opal")
        self.buffer_report, self.buffer_items = read_report(self.folder / "buffer" / "report.json", "buffer")
        self.values = read_values(self.spec_folder / "values.csv", self.opal)
        self.buffer_values = read_values(self.folder / "buffer" / "spec" / "values.csv", self.buffer)
        self.statuses = read_statuses(self.spec_folder / "table.md", self.opal.specs)
        self.buffer_statuses = read_statuses(self.folder / "buffer" / "spec" / "table.md", self.buffer.specs)

        self.commit = git(self.root, "rev-parse", "HEAD").decode().strip()
        self.checked, self.changed = changed_inputs(self.root, self.commit, self.report["inputs"])
        stamp = (self.folder / "opal" / "report.json").stat().st_mtime
        self.finished = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)
        self.run = f"the {label} of commit {self.commit[:7]}"
        self.tag = f"{label} of {self.commit[:7]}"

    # rows

    def rows(self):
        for config, values, statuses, items in (
                (self.opal, self.values, self.statuses, self.items),
                (self.buffer, self.buffer_values, self.buffer_statuses, self.buffer_items)):
            for spec in config.specs:
                found = [figure for figure in values if figure.row == spec.name]
                yield config, spec, found, statuses[spec.name], items.get(spec.name)

    def row_name(self, config, spec):
        tags = [tag for tag, present in (("stretch", spec.stretch), ("own row", spec.own)) if present]
        if config.name != "opal":
            tags.append(f"{config.name} configuration")
        return spec.name + (f" ({', '.join(tags)})" if tags else "")

    def description(self, spec):
        note = ROW_NOTES.get(spec.name)
        return f"{spec.about}. {note}" if note else spec.about

    def summary_section(self):
        lines = heading("Specification", "-")
        lines += paragraph(
            "Each row below is a row of the specification (signoff/opal.limits.toml and "
            "signoff/buffer.limits.toml) or one of the project's own rows in signoff/opal.toml and "
            "signoff/buffer.toml. The figure is the one of least margin over the corners, crossings and "
            "mismatch samples that the row is run at. Margin is the distance to the limit in the row's unit, "
            "positive inside it, and the status is the one that signoff printed. A source named schematic "
            "holds the buffer's merged extraction wherever its bench holds the buffer, and model means the "
            "phase-domain model fitted to the block benches of the same run at that corner.")
        rows = []
        for config, spec, found, status, item in self.rows():
            if item and "pending" in item:
                status += ", listed in signoff/pending"
            if found:
                least = worst(found, spec.low, spec.high)
                unit = f" {spec.unit}" if spec.unit else ""
                rows.append([self.row_name(config, spec), self.description(spec), limit_text(spec),
                             number(least.value) + unit, least.place,
                             number(margin(least.value, spec.low, spec.high)) + unit,
                             source_text(self.root, config, spec, least), status])
            else:
                rows.append([self.row_name(config, spec), self.description(spec), limit_text(spec), "no figure",
                             "none", "none", "none", status])
        lines += list_table("Rows of the specification, worst case", ["Row", "Description", "Limit", "Figure",
                                                                       "Where", "Margin", "Source", "Status"], rows)
        return lines

    def corner_section(self):
        lines = heading("Figures at each corner", "-")
        lines += paragraph(
            "Every figure that the run gave, by corner and by the crossings that a row adds to a corner. "
            "Where a bench gives several figures at one corner (one a band, a reference frequency or a starting "
            "level), they are listed in the order printed, and the margin is the least of them. Rows run with "
            "mismatch samples follow in tables of their own.")
        rows = []
        sampled = []
        for config, spec, found, _, _ in self.rows():
            if not found:
                continue
            if any(figure.sample is not None for figure in found):
                sampled.append((config, spec, found))
                continue
            groups = {}
            for figure in found:
                groups.setdefault(figure.where, []).append(figure)
            unit = f" {spec.unit}" if spec.unit else ""
            for where, group in groups.items():
                sources = dict.fromkeys(source_text(self.root, config, spec, figure) for figure in group)
                rows.append([self.row_name(config, spec), where,
                             ", ".join(number(figure.value) for figure in group) + unit,
                             number(min(margin(figure.value, spec.low, spec.high) for figure in group)) + unit,
                             "; ".join(sources)])
        lines += list_table("Figures by corner", ["Row", "Where", "Figures", "Margin", "Source"], rows,
                            [14, 14, 40, 8, 24])

        for config, spec, found in sampled:
            corners = list(dict.fromkeys(figure.where for figure in found))
            samples = sorted({figure.sample for figure in found})
            table = {(figure.where, figure.sample): figure.value for figure in found}
            body = [[str(sample)] + [number(table[(where, sample)]) if (where, sample) in table else "no figure"
                                     for where in corners] for sample in samples]
            body.append(["least margin"] + [number(min(margin(figure.value, spec.low, spec.high) for figure in found
                                                       if figure.where == where)) for where in corners])
            sources = "; ".join(dict.fromkeys(source_text(self.root, config, spec, figure) for figure in found))
            lines += list_table(f"{spec.name} ({spec.unit}, {limit_text(spec)}) in each mismatch sample, "
                                f"{sources}", ["Sample"] + corners, body)
        return lines

    def open_section(self):
        lines = heading("Rows without a figure and open rows", "-")
        missing = []
        for config, spec, found, _, item in self.rows():
            if not found:
                said = item["text"] if item else "the run printed nothing for it"
                missing.append([self.row_name(config, spec), said])
        if missing:
            lines += paragraph("These rows have no figure in the run. The reason is the one that signoff printed.")
            lines += list_table("Rows without a figure", ["Row", "What the run printed"], missing, [25, 75])
        pending = [[self.row_name(config, spec), item["pending"]] for config, spec, _, _, item in self.rows()
                   if item and "pending" in item]
        if pending:
            lines += paragraph(
                "These rows failed or gave no figure and stand in signoff/pending, which holds each one's reason "
                "as the run read it. No release is cut while one stands there.")
            lines += list_table("Rows listed in signoff/pending", ["Row", "Reason"], pending, [25, 75])
        lines += paragraph(
            "signoff/pending also lists the project's own open items, which are not rows of the "
            "specification, and `make check` prints the whole list.")
        return lines

    # jitter

    def jitter_section(self):
        table = jitter_table(self.spec_folder, self.corners)
        lines = heading("Jitter", "-")
        lines += paragraph(
            f"The jitter figures follow the definitions of \"{CHAPTER}\", section 2.2. Period jitter is the "
            "spread of single output periods about the ideal period T0 (100 ps). Cycle-to-cycle jitter is the "
            "spread of the difference between two adjacent periods. Long-term jitter over N cycles is the "
            "spread of the time that N consecutive periods span about N T0. Once N T0 is well beyond the "
            "loop's time constant the loop holds the phase, and long-term jitter tends to the square root of "
            "two times the integrated (absolute) jitter. Every figure is an rms value and an estimate.")
        lines += paragraph(
            "Each figure is computed from the model bench's phase noise at that corner (phase_noise.csv, the "
            "sum of the oscillator, pump, filter, divider and reference sources as single-sideband L(f) in "
            "dBc/Hz), with the standard conversion below, where w0 = 2 pi 10 GHz and S_phi is the one-sided "
            "phase spectrum. Between the table's points L(f) is taken as a straight line on log axes.")
        lines += [".. math::", "",
                  "   S_\\varphi(f) = 2 \\cdot 10^{L(f)/10}", "",
                  "   \\sigma_N^2 = \\frac{4}{\\omega_0^2} \\int_{f_1}^{f_2} S_\\varphi(f) "
                  "\\sin^2(\\pi f N T_0)\\,df = \\frac{8}{\\omega_0^2} \\int_{f_1}^{f_2} 10^{L(f)/10} "
                  "\\sin^2(\\pi f N T_0)\\,df", "",
                  "   \\sigma_{cc}^2 = \\frac{16}{\\omega_0^2} \\int_{f_1}^{f_2} S_\\varphi(f) "
                  "\\sin^4(\\pi f T_0)\\,df", "",
                  "   \\sigma_{abs}^2 = \\frac{1}{\\omega_0^2} \\int_{f_1}^{f_2} S_\\varphi(f)\\,df", ""]
        lines += paragraph(
            "Period jitter is sigma_N with N = 1, and cycle-to-cycle jitter takes the second difference of the "
            "phase, hence the sin^4 kernel. The integration runs from f1 = 10 kHz to f2 = 100 MHz, the range of "
            "the model's table, and the phase noise outside it is left out. Note that for N = 1 the kernel is "
            "under 1e-3 everywhere in that range, so the period and cycle-to-cycle figures hold only the noise "
            "below 100 MHz. The free-running oscillator's noise above 100 MHz and the buffer's own added jitter "
            "(not in the table) add to them, so they are lower bounds.")
        rows = []
        for corner, found in table.items():
            rows.append([corner, *(number(found[key] * 1e15, 3) for key in
                                   ("period", "cycle_to_cycle", *(f"long_{cycles}" for cycles in LONG_TERM),
                                    "absolute"))])
        header = ["Corner", "Period", "Cycle-to-cycle"] + [f"Long-term, {cycles:,} cycles" for cycles in LONG_TERM] \
            + ["Integrated"]
        lines += list_table(f"Jitter in fs rms, 10 kHz to 100 MHz, estimates from the model of {self.run}",
                            header, rows)
        lines += paragraph(
            "The integrated column is the absolute jitter of the same table. The jitter row adds the buffer's "
            "added jitter to it in quadrature, which is why the row reads higher.")
        return lines

    # power

    def power_section(self):
        active = active_power(self.spec_folder, self.corners)
        standby = standby_power(self.spec_folder, self.corners)
        corners = list(self.corners)
        lines = heading("Power", "-")
        lines += paragraph(
            "Active power by block is taken from the block benches' printed supply currents at each corner, "
            "times that corner's supply (vdd for CMOS, vcc for HBT blocks). The dividers and converter are "
            "read while the chain divides the highest band at vctrl = vdd, and the oscillator at the band that "
            "the loop bench locks at that corner, as the mean of its two ends (0.30 and 0.84 V). The osc deck's "
            "vcc current also holds the bias cell, the first divider and the buffer, so the oscillator's line "
            "is that current less the divider and buffer decks' figures and keeps the bias cell. The last line "
            "but one is the loop bench's total less every line above it, which leaves the detector, pump, "
            "filter and window comparators together with the differences between the benches' operating "
            "points. Every figure is from the schematic with the buffer's extraction, except the buffer line, "
            "which is its extraction.")
        bands = ", ".join(f"{active['band'][corner]} at {corner}" for corner in corners)
        labels = [
            ("oscillator", "oscillator and bias cell", "vcc", f"osc deck (band {bands}) less the next two"),
            ("div1", "first divider (div2_cml)", "vcc", "divider deck, div1_vcc_ua"),
            ("div2", "second divider (div2_cml)", "vcc", "divider deck, div2_vcc_ua"),
            ("conv", "converter (cml2cmos)", "vdd, vcc", "divider deck, conv_vdd_ua and conv_vcc_ua"),
            ("retime", "retime flop", "vdd", "divider deck, retime_vdd_ua"),
            ("div8", "divide-by-8", "vdd", "divider deck, div8_vdd_ua"),
            ("buffer", "output buffer into 80 fF a side", "vcc", "buffer deck, icc_ma"),
            ("rest", "detector, pump, filter and window, by difference", "vdd, vcc", "loop bench total less the "
             "lines above"),
            ("total", "whole PLL, ten transistor cycles", "vdd, vcc", "loop bench, active_power_mw"),
        ]
        rows = [[label, supply, *(f"{active[key][corner]:.3f}" for corner in corners), source]
                for key, label, supply, source in labels]
        lines += list_table(f"Active power in mW, {self.run}", ["Block", "Supply", *corners, "Source"], rows)
        lines += paragraph(
            "Standby power is read by the standby deck after a real entry into standby, every analog block as "
            "transistors with the buffer's extraction. The bias cell stays on in standby, and the bias deck "
            "(schematic) gives its own share with every enable low. What is left is the leakage of the gated blocks.")
        labels = [
            ("bias_vcc", "bias cell", "vcc", "bias deck, standby_vcc_ua"),
            ("bias_vdd", "bias cell", "vdd", "bias deck, standby_vdd_ua"),
            ("rest_vcc", "gated blocks, by difference", "vcc", "standby deck less the bias deck"),
            ("rest_vdd", "gated blocks, by difference", "vdd", "standby deck less the bias deck"),
            ("total", "whole PLL", "vdd, vcc", "standby deck, power_mw"),
        ]
        rows = [[label, supply, *(f"{standby[key][corner]:.4f}" for corner in corners), source]
                for key, label, supply, source in labels]
        lines += list_table(f"Standby power in mW, {self.run}", ["Block", "Supply", *corners, "Source"], rows)
        return lines

    # area

    def area_section(self):
        areas = block_areas(self.root, self.opal.cells)
        try:
            drawn = float(self.buffer_report["figures"]["buffer.area_um2"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError("the buffer's report holds no buffer.area_um2") from None
        if "buffer" not in areas or areas["buffer"]["others"] <= 0:
            raise DatasheetError("no devices found for the buffer in spice/buffer.sp")
        factor = (drawn - areas["buffer"]["plates"]) / areas["buffer"]["others"]

        lines = heading("Area", "-")
        lines += paragraph(
            f"The buffer is the only drawn block, and its area is the drawn outline that the buffer "
            f"configuration's lvs reports (buffer.area_um2, {drawn:,.1f} um2). Every other block's area is an "
            "estimate from the device sizes in its schematic under spice/. A MIM capacitor counts as its plate "
            f"with a {MIM_BORDER:g} um border. Every other device counts as its footprint (a MOS device as its "
            f"width by its gate length plus {MOS_DIFFUSION:g} um of source and drain, an HBT as a {HBT_PITCH:g} "
            "um square an emitter, the pitch of the buffer's HBTs in their substrate rings, and a resistor as "
            f"its width by its length), times {factor:.2f}, the ratio of the drawn buffer's outline less its "
            "bordered plates to its own footprints counted the same way. The estimates leave out the wiring "
            "between blocks and the coil, which lies outside every block.")
        rows = []
        totals = dict.fromkeys(("instances", "devices", "plates", "others", "area"), 0.0)
        for cell, found in areas.items():
            if cell == "buffer":
                each, source = drawn, "drawn, extracted layout"
            else:
                each, source = found["plates"] + factor * found["others"], "estimate from device sizes"
            for key in ("devices", "plates", "others"):
                totals[key] += found[key] * found["instances"]
            totals["instances"] += found["instances"]
            totals["area"] += each * found["instances"]
            rows.append([cell, str(found["instances"]), str(found["devices"]), f"{found['plates']:,.0f}",
                         f"{found['others']:,.0f}", f"{each:,.0f}", source])
        rows.append(["all blocks", f"{totals['instances']:.0f}", f"{totals['devices']:.0f}", f"{totals['plates']:,.0f}",
                     f"{totals['others']:,.0f}", f"{totals['area']:,.0f}", "estimate, with the drawn buffer"])
        lines += list_table("Area by block in um2", ["Block", "Instances", "Devices", "MIM plates with border",
                                                     "Other footprints", "Area each", "Source"], rows)
        return lines

    # plots

    def plot_section(self):
        lines = heading("Plots", "-")
        lines += paragraph(f"Every plot is drawn by opal/plots.py from {self.run}.")

        for corner in self.corners:
            name = f"tuning_{corner}.png"
            plots.tuning_plot(self.spec_folder / "osc" / corner / "osc_tuning.csv", self.doc / name,
                              f"tuning curves at {corner}, osc deck, schematic, {self.tag}")
            lines += figure_block(name, f"tuning curves at {corner}", (
                f"Tuning curves at {corner}. The osc deck's held levels (points, osc_tuning.csv) and the "
                "quintic fitted through them, for every band, with 9.75 to 10.25 GHz shaded. Schematic "
                f"oscillator on the bias cell with the buffer's extraction as its load, {self.run}."))

        name = "settle_tt.png"
        plots.settle_plot(self.spec_folder / "loop" / "tt" / "settle" / "settle.txt", self.doc / name,
                          f"settling run at tt, loop bench, schematic, {self.tag}", self.corners["tt"]["vdd"])
        lines += figure_block(name, "settling run at tt", (
            "Phase error at the detector in the loop bench's settling run at tt, from a 200 ps step. Schematic "
            "detector, pump, filter and bias with the oscillator and dividers as the fitted phase accumulator, "
            f"{self.run}."))

        name = "ten_cycles.png"
        runs = {corner: (self.spec_folder / "loop" / corner / "ten_cycles" / "loop_main.txt", supplies["vdd"])
                for corner, supplies in self.corners.items()}
        plots.ten_cycles_plot(runs, self.doc / name, f"ten transistor cycles, loop bench, schematic, {self.tag}",
                              FREF)
        lines += figure_block(name, "ten transistor cycles", (
            "The ten reference cycles with every analog block as transistors (the loop bench's ten-cycle deck "
            "at each corner, schematic with the buffer's extraction). The upper plot is the phase error of fb "
            "against the reference at the detector's pins from the release on, and the lower one is vctrl's "
            f"move from the first reference edge, {self.run}."))

        trace = self.spec_folder / "logic" / "tt" / "cold_lock_trace.csv"
        name = "cold_lock_tt.png"
        if trace.is_file():
            plots.cold_lock_plot(trace, self.doc / name, f"cold lock at tt, logic bench, RTL and model, {self.tag}")
            lines += figure_block(name, "cold lock at tt", (
                "Cold lock with the band search at tt, from the logic bench's cold_lock_trace.csv (the RTL in "
                "Icarus around the model). vctrl and the band code against time from reset release, with lock "
                f"shaded, {self.run}."))
        else:
            (self.doc / name).unlink(missing_ok=True)
            lines += paragraph(
                "The cold lock transient is not plotted, because the run holds no cold_lock_trace.csv in the "
                "logic bench's folder (spec/logic/tt/).")

        for corner in self.corners:
            name = f"phase_noise_{corner}.png"
            plots.phase_noise_plot(self.spec_folder / "model" / corner / "phase_noise.csv", self.doc / name,
                                   f"phase noise at {corner} by source, model, estimate, {self.tag}")
            lines += figure_block(name, f"phase noise at {corner}", (
                f"Phase noise at {corner} by source and their sum, an estimate from the model bench's "
                f"phase_noise.csv (model fitted to the schematic block benches at {corner}), {self.run}."))

        layout = self.doc / "buffer_layout.png"
        if not layout.is_file():
            raise DatasheetError(f"{layout} is missing; make buffer-plot draws it")
        digest = self.buffer_report["inputs"].get("build/gds/buffer.gds", "not recorded")
        lines += figure_block("buffer_layout.png", "the drawn buffer", (
            "The output buffer as drawn by layout/buffer.py, rendered by make buffer-plot (layout/plot.py) from "
            "build/gds/buffer.gds. make datasheet does not redraw it, so it shows the GDS of the last make "
            f"buffer-plot. The GDS that {self.run} checked has SHA-256 {digest[:16]}."))
        return lines

    # whole document

    def conditions_section(self):
        lines = heading("Operating conditions", "-")
        lines += paragraph(
            "Every row is run at the three corners below unless the row names its own corners. Rows may add "
            "crossings (another temperature, supply or reference) or mismatch samples to a corner.")
        rows = [[name, corner["process"], f"{corner['vdd']:g} V", f"{corner['vcc']:g} V", f"{corner['temp']} C",
                 corner["passives"]] for name, corner in self.corners.items()]
        lines += list_table("Corners", ["Corner", "Devices", "vdd", "vcc", "Temperature", "Passives and HBTs"],
                            rows)
        return lines

    def write(self):
        self.doc.mkdir(parents=True, exist_ok=True)
        title = "opal datasheet"
        lines = [".. generated by opal/datasheet.py (make datasheet); edit the generator, not this file", ""]
        lines += ["=" * len(title), title, "=" * len(title), ""]
        lines += paragraph(
            "opal is a 10 GHz integer-N charge-pump PLL on IHP SG13G2, the transmit clock of a 20 Gb/s half-rate "
            "serializer. It multiplies a 312.5 MHz reference by 32 and covers 9.75 to 10.25 GHz with a 5 MHz "
            "loop bandwidth. The detector and pump are CMOS, the filter is passive and third order, and the "
            "oscillator is an HBT cross-coupled LC pair tuned by MOS varactors and a 3-bit MIM bank. Two HBT "
            "CML dividers, a CML-to-CMOS converter and a CMOS divide-by-8 close the loop, and a CML buffer "
            "drives 80 fF a side. CMOS blocks run from vdd (1.2 V) and HBT blocks from vcc (2.5 V). A standby "
            "state gates the oscillator, dividers, buffer and pump, keeps the bias and the band code, and "
            "relocks in microseconds.")
        verdicts = (f"signoff run signoff/opal.toml gave SIGNOFF {self.report['verdict']} and signoff/buffer.toml "
                    f"SIGNOFF {self.buffer_report['verdict']}")
        match = (f"The {self.checked} tracked inputs that the report records match that commit."
                 if not self.changed else
                 "The run's inputs differ from that commit in " + ", ".join(self.changed) + ".")
        lines += paragraph(
            f"This datasheet is generated by make datasheet (opal/datasheet.py) from {self.run} "
            f"({self.commit}), whose report was written on {self.finished:%Y-%m-%d at %H:%M} UTC. {match} "
            f"In that run {verdicts} (signoff {self.report['version']}). Its figures come from the model, "
            "the schematic or the buffer's extracted layout, as each table says.")
        lines += self.conditions_section()
        lines += self.summary_section()
        lines += self.jitter_section()
        lines += self.power_section()
        lines += self.area_section()
        lines += self.plot_section()
        lines += self.corner_section()
        lines += self.open_section()
        while lines and not lines[-1]:
            lines.pop()
        (self.doc / "datasheet.rst").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opal.datasheet")
    parser.add_argument("run", nargs="?", default="build/signoff", type=Path,
                        help="the run's signoff folder, inside the project tree that it checked")
    parser.add_argument("--doc", default="doc", type=Path)
    parser.add_argument("--label", default="sign-off run", help="what the run was, as the datasheet names it")
    arguments = parser.parse_args(argv)
    try:
        Datasheet(arguments.run, arguments.doc, arguments.label).write()
    except (DatasheetError, fit.FitError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {arguments.doc / 'datasheet.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
