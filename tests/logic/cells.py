import re
from pathlib import Path

from figures import FigureError

TIMESCALE = re.compile(r"^[ \t]*`timescale[ \t]+\S+[ \t]*/[ \t]*\S+[ \t]*$", re.MULTILINE)
STORAGE = re.compile(r"^([ \t]*)(ihp_(?:dff|latch)\w*)[ \t]*\(", re.MULTILINE)
# 1 fs in the cells' 1 ns unit
CLOCK_TO_OUTPUT = "0.000001"


def delayed_cells(text):
    # With every cell at zero delay, a flop on a gated clock can see data that a flop on the ungated
    # clock launched on the same edge. Each flop and latch primitive gets 1 fs of clock-to-output while
    # gates stay at zero, so clocks settle before any data moves, and outputs settle well inside the
    # bench's 1 ps read.
    text, scales = TIMESCALE.subn("`timescale 1ns/1fs", text)
    text, storage = STORAGE.subn(rf"\1\2 #({CLOCK_TO_OUTPUT}) (", text)
    if not scales or not storage:
        raise FigureError(f"cell models with {scales} timescales and {storage} flop or latch primitives")
    return text


def write_cells(source, folder):
    # the kit's primitives as they are, then its cells with the delay
    source, folder = Path(source), Path(folder)
    try:
        primitives = (source / "sg13g2_udp.v").read_text()
        cells = (source / "sg13g2_stdcell.v").read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FigureError(f"cell models: {error}") from error
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sg13g2_udp.v").write_text(primitives)
    (folder / "sg13g2_stdcell.v").write_text(delayed_cells(cells))
    return [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
