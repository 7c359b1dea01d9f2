import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


FATAL = re.compile(r"^\s*error\b|\berror:|could not find|timestep too small|aborted", re.I)


class SimulationError(RuntimeError):
    pass


class Corner:
    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vcc = float(environ["SIGNOFF_VCC"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run through signoff sim or signoff run") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")


def spiceinit(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise SimulationError(f"unfilled placeholders {sorted(set(left))}")
    return text


def compose(deck, corner, extra=()):
    # a plain bench deck from benches/ with the corner's models and cells put in after its title
    lines = deck.splitlines()
    includes = [f".include {corner.header}", f".include {corner.netlist}", f".include {ROOT}/spice/coil.sp"]
    includes += [f".include {path}" for path in extra]
    return "\n".join(lines[:1] + includes + lines[1:]) + "\n"


def run(name, text, corner):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    fatal = [line for line in log_text.splitlines() if FATAL.search(line)]
    if result.returncode != 0 or fatal:
        reason = fatal[0] if fatal else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: {reason} (see {folder}/ngspice.log)")
    return folder, cpu
