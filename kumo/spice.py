import math
import os
import re
import subprocess
from pathlib import Path

from kumo.errors import KumoError, read_toml

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff")
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
LIMITS = "signoff/kumo.limits.toml"
TIMEOUT = 600  # s

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:nan|inf|(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?))(?![\w.])",
                    re.IGNORECASE)
ERROR = re.compile(r"\berror\b|\bfatal\b|simulation interrupted|timestep too small", re.IGNORECASE)


class Corner:
    def __init__(self, name, process, vdd, temp):
        if process not in PROCESSES:
            raise KumoError(f"corner {name}: process {process!r} is not one of {', '.join(PROCESSES)}")
        self.name, self.process, self.vdd, self.temp = name, process, float(vdd), float(temp)


def corners(path=LIMITS):
    """The [[corner]] tables of the limits file, by name."""
    tables = read_toml(path).get("corner", [])
    try:
        result = {t["name"]: Corner(t["name"], t["process"], t["vdd"], t["temp"]) for t in tables}
    except KeyError as missing:
        raise KumoError(f"{path}: a [[corner]] lacks {missing}") from None
    if not result:
        raise KumoError(f"{path}: holds no [[corner]]")
    return result


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KumoError("PDK_ROOT is not set, so the sky130A models cannot be found")
    path = Path(root) / MODELS
    if not path.is_file():
        raise KumoError(f"{path}: no such file")
    return path


def model_lines(process):
    """The cards of the kit's model section for process, with whole paths. ngspice reads the section's files
    several times faster through .include than through .lib, and the models are the same."""
    path = models()
    match = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise KumoError(f"{path}: no section {process}")
    lines = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or not words[0].startswith("."):
            continue
        if words[0] == ".include":
            lines.append(f".include {path.parent / words[1].strip(chr(34) + chr(39))}")
        elif words[0] == ".param":
            lines.append(line)
        else:
            raise KumoError(f"{path}: section {process} holds {words[0]}, which kumo does not follow")
    return lines


def compose(deck, corner, netlist=None, params=None):
    """The deck's title line, then models, temperature, vdd, parameters and netlist, then the deck's body."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise KumoError(f"{deck}: empty deck")
    head = [lines[0],
            *model_lines(corner.process),
            f".temp {corner.temp:g}",
            f".param vdd = {corner.vdd:g}"]
    head += [f".param {name} = {value}" for name, value in (params or {}).items()]
    if netlist is not None:
        if not Path(netlist).is_file():
            raise KumoError(f"{netlist}: no such netlist")
        head.append(f".include {Path(netlist).resolve()}")
    return "\n".join(head + lines[1:]) + "\n"


def batch(folder, text, what, timeout=TIMEOUT):
    """Writes text as deck.sp into folder with a one-thread .spiceinit, runs ngspice -b there, and keeps its
    output in ngspice.log. Returns (the finished process, the log)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise KumoError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise KumoError(f"{what}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    return done, log


def run(deck, folder, corner, netlist=None, params=None, figures=()):
    """Runs ngspice -b on the composed deck in folder and returns every "name = number" that it prints."""
    folder = Path(folder)
    done, log = batch(folder, compose(deck, corner, netlist, params), f"{deck} at {corner.name}")

    where = f"{deck} at {corner.name} (log {folder / 'ngspice.log'})"
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise KumoError(f"{where}: {errors[0]}")
    if done.returncode:
        raise KumoError(f"{where}: ngspice exited with {done.returncode}")

    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and not line.rstrip().endswith("bytes."):
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in figures if name.lower() not in found]
    if missing:
        raise KumoError(f"{where}: printed no {', '.join(missing)}")
    unusable = [name for name in figures if not math.isfinite(found[name.lower()])]
    if unusable:
        raise KumoError(f"{where}: {', '.join(unusable)} is not a finite number")
    return found
