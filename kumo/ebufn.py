"""The comparison of ku_txoe_8 with the kit's sky130_fd_sc_hd__ebufn_8 on the specification's benches."""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from kumo import sizes as sizes_file
from kumo import provenance, spec, spice
from kumo.char import area_um2, read
from kumo.char.setup import PULL_UP_KOHM_UM
from kumo.char.setup import setup as cell_setup
from kumo.errors import KumoError

OURS = "ku_txoe_8"
KIT = "sky130_fd_sc_hd__ebufn_8"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
# Deck net of each port of the kit's cell, whose enable TE_B is active low
KIT_NETS = {"A": "A", "TE_B": "OE", "VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR", "Z": "PAD"}
KIT_OUTPUT, KIT_ENABLE = "Z", "TE_B"

TYPICAL, SLOW, FAST = "tt_025C_1v80", "ss_n40C_1v60", "ff_100C_1v95"
HOT_SLOW = "ss_100C_1v60"  # the slow corner's models and supply at 100 C
HOT_C = 100
WORKERS = 3
COMMAND = "make study-ebufn"

# PARSING
DEVICE_KEYS = ("w", "l", "ad", "pd", "as", "ps")


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    sizes: dict  # um and um2, as the netlist gives them

    @property
    def kind(self):
        return "pfet" if "pfet" in self.model else "nfet" if "nfet" in self.model else ""


def _net(word):
    """A net of an rc netlist is split into pieces named NET__PIECE; the piece is dropped."""
    return word.split("__")[0]


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise KumoError(f"{path}: no such netlist")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined if line.strip() and not line.startswith("*")]


def _number(text, path, words):
    try:
        value = float(text)
    except ValueError:
        raise KumoError(f"{path}: {text!r} is not a number in {' '.join(words)!r}") from None
    if not math.isfinite(value):
        raise KumoError(f"{path}: {text} in {' '.join(words)!r} is not finite")
    return value


def subckt_ports(path, cell):
    """The ports of cell's one .subckt in the netlist."""
    heads = [words for words in _lines(path) if words[0].lower() == ".subckt"]
    if len(heads) != 1 or len(heads[0]) < 2 or heads[0][1] != cell:
        raise KumoError(f"{path}: does not hold exactly one .subckt of {cell}")
    return tuple(heads[0][2:])


def devices(path):
    """Every transistor of the netlist, with its nets as whole nets."""
    result = []
    for words in _lines(path):
        if not words[0].upper().startswith("X"):
            continue
        if len(words) < 6:
            raise KumoError(f"{path}: {' '.join(words)!r} is no transistor")
        pairs = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        missing = [key for key in DEVICE_KEYS if key not in pairs]
        if missing:
            raise KumoError(f"{path}: {words[0]} lacks {', '.join(missing)}")
        sizes = {key: _number(pairs[key], path, words) for key in DEVICE_KEYS}
        result.append(Device(words[0], *map(_net, words[1:5]), words[5], sizes))
    if not result:
        raise KumoError(f"{path}: holds no transistor")
    return result


def capacitors(path):
    """(net, net, F) of every capacitor of the netlist."""
    result = []
    for words in _lines(path):
        if not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise KumoError(f"{path}: {' '.join(words)!r} is no capacitor")
        result.append((_net(words[1]), _net(words[2]), _number(words[3], path, words)))
    return result


# DEVICES UNDER TEST
def kit_dut(netlist, ours_setup):
    """The kit's cell as the decks see it. Its window is the one that kumo's own setup gives a driver, with the
    kit's pull-up of two pfets in series counted as one of their series width."""
    ports = subckt_ports(netlist, KIT)
    unknown = [port for port in ports if port not in KIT_NETS]
    missing = [port for port in KIT_NETS if port not in ports]
    if unknown or missing:
        raise KumoError(f"{netlist}: {KIT} has ports {' '.join(ports)}, not {' '.join(KIT_NETS)}")
    width = kit_pull_up_um(netlist)
    drive = replace(ours_setup, drive_kohm=PULL_UP_KOHM_UM / width)
    return spec.Dut(KIT, "driver", tuple(KIT_NETS[port] for port in ports), KIT_NETS[KIT_ENABLE],
                    active_low=True, drive=8, window_ns=drive.settle_ns(spec.PAD_LOAD_PF), ports=ports)


def kit_pull_up_um(netlist):
    """Series width of the pfets on the output and the enable's pfets above them."""
    pfets = [device for device in devices(netlist) if device.kind == "pfet"]
    output = [d for d in pfets if KIT_OUTPUT in (d.drain, d.source)]
    stack = {net for d in output for net in (d.drain, d.source)} - {KIT_OUTPUT}
    enable = [d for d in pfets if d.gate == KIT_ENABLE and {d.drain, d.source} & stack]
    if not output or not enable:
        raise KumoError(f"{netlist}: no pfet on {KIT_OUTPUT}, or none gated by {KIT_ENABLE} above them")
    return 1 / (1 / sum(d.sizes["w"] for d in output) + 1 / sum(d.sizes["w"] for d in enable))


# HAND CALCULATION
# The kit's model cards at tt for nfet_01v8 and pfet_01v8_hvt: oxide thickness (toxe), overlap on each side of
# the gate (cgso = cgdo), and junctions at zero bias (cjs, cjsws)
EPSILON_OX = 3.9 * 8.854e-3  # fF/um
OXIDE_UM = {"nfet": 4.148e-3, "pfet": 4.23e-3}
OVERLAP_FF_PER_UM = {"nfet": 0.2449, "pfet": 0.0593}
JUNCTION_FF_PER_UM2 = {"nfet": 1.35, "pfet": 0.7461}
SIDEWALL_FF_PER_UM = {"nfet": 0.0367, "pfet": 0.0928}
HAND_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
# Nodes that A swings with PAD while OE is high; nx and oeb stay put
SWITCHING = ("pg", "ng", "py")
# The terms that the hand figure leaves out keep the bench inside (at tt the short circuit is 3 % and the second
# charge of the capacitance between PAD and the gate nets, which swing against each other, 7 %), and a figure
# that is doubled or halved falls outside.
HAND_TOLERANCE = 0.25
# Direction of each net when A rises; they all turn round when A falls
RISING_A = {"A": 1, "PAD": 1, "pg": -1, "ng": -1, "py": -1}


def node_capacitances_fF(netlist, nodes=SWITCHING):
    """{node: fF}: the extracted capacitors on the node, the gate of each device that it drives (C_ox W L and
    the overlap on both sides), the overlap of each gate over a drain or source on the node, and the junctions
    of those drains and sources at zero bias."""
    total = dict.fromkeys(nodes, 0.0)
    for first, second, farads in capacitors(netlist):
        for node in {first, second} & set(nodes):
            total[node] += farads * 1e15
    for device in devices(netlist):
        if not {device.gate, device.drain, device.source} & set(nodes):
            continue
        if device.model not in HAND_MODELS:
            raise KumoError(f"{netlist}: {device.name} is a {device.model}, which the hand figures do not take")
        kind, w = device.kind, device.sizes["w"]
        if device.gate in total:
            total[device.gate] += w * (EPSILON_OX / OXIDE_UM[kind] * device.sizes["l"] + 2 * OVERLAP_FF_PER_UM[kind])
        for node, area, perimeter in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
            if node in total:
                total[node] += (OVERLAP_FF_PER_UM[kind] * w + JUNCTION_FF_PER_UM2[kind] * device.sizes[area]
                                + SIDEWALL_FF_PER_UM[kind] * device.sizes[perimeter])
    return total


def pad_capacitance_fF(liberty_path, cell=OURS):
    """PAD's capacitance with the driver off, from a Liberty file."""
    path = Path(liberty_path)
    if not path.is_file():
        raise KumoError(f"{path}: no such Liberty file")
    pin = read.parse(path.read_text()).one("cell", cell).one("pin", "PAD")
    if "capacitance" not in pin.attributes:
        raise KumoError(f"{path}: {cell} pin PAD has no capacitance")
    return float(pin.attributes["capacitance"]) * 1e3


def hand_energy_pJ(vpwr, capacitances):
    """E = VPWR^2 * sum(C): over one rise and one fall of A, VPWR charges each node that switches once through
    the whole swing (C in fF, E in pJ)."""
    if not capacitances:
        raise KumoError("no capacitance for the hand figure")
    return vpwr ** 2 * sum(capacitances.values()) * 1e-3


def hand_agrees(bench_pJ, hand_pJ, tolerance=HAND_TOLERANCE):
    if hand_pJ <= 0:
        raise KumoError(f"the hand figure is {hand_pJ:g} pJ")
    return abs(bench_pJ / hand_pJ - 1) <= tolerance


# SHORT CIRCUIT
WINDOW = re.compile(r"^meas tran q_(rise|fall) integ i\(vvpwr\) (from=\S+ to=\S+)$")


def turning_off(device, edge):
    """True for a pfet whose gate rises or an nfet whose gate falls in the edge of A."""
    move = RISING_A.get(device.gate, 0) * (1 if edge == "rise" else -1)
    return (device.kind == "pfet" and move > 0) or (device.kind == "nfet" and move < 0)


def short_circuit(device, header_path, netlist, folder):
    """{edge: pJ}: VPWR times the charge through every transistor that turns off in that edge of the delay
    bench. Such a transistor conducts only while the one it fights already pulls its node the other way, so
    all of its charge flows from VPWR to VGND."""
    transistors = devices(netlist)
    lines = spec.text("delay", device, header_path, netlist).splitlines()
    windows = dict(match.groups() for match in map(WINDOW.match, lines) if match)
    if set(windows) != {"rise", "fall"} or "set noaskquit" not in lines or "echo kumo done" not in lines:
        raise KumoError("the delay deck no longer has the lines that the short-circuit run extends")
    probes, extra = [], []
    for edge, window in windows.items():
        names = [f"@m.xdut.{t.name.lower()}.m{t.model}[id]" for t in transistors if turning_off(t, edge)]
        if not names:
            raise KumoError(f"{netlist}: no transistor turns off when A {'rises' if edge == 'rise' else 'falls'}")
        probes += names
        extra += [f"let through_{edge} = " + " + ".join(f"abs({name})" for name in names),
                  f"meas tran sc_{edge} integ through_{edge} {window}",
                  f"echo kumo sc_{edge} $&sc_{edge}"]
    at = lines.index("set noaskquit") + 1
    lines[at:at] = ["save all " + " ".join(probes)]
    end = lines.index("echo kumo done")
    lines[end:end] = extra
    folder = Path(folder)
    done, log = spice.batch(folder, "\n".join(lines) + "\n", f"short circuit of {device.cell}")
    where = f"short-circuit run of {device.cell} (log {folder / 'ngspice.log'})"
    errors = [line.strip() for line in log.splitlines() if spice.ERROR.search(line) or "failed!" in line]
    if errors or done.returncode:
        raise KumoError(f"{where}: {errors[0] if errors else f'ngspice exited with {done.returncode}'}")
    echoed = dict(match.groups() for match in map(spec.ECHO.match, log.splitlines()) if match)
    figures = {}
    for name in ("vpwr", "sc_rise", "sc_fall"):
        if name not in echoed:
            raise KumoError(f"{where}: no {name} was echoed")
        figures[name] = _number(echoed[name], where, [name])
    return {edge: figures["vpwr"] * figures[f"sc_{edge}"] * 1e12 for edge in ("rise", "fall")}


# RUNS
@dataclass(frozen=True)
class Run:
    kind: str  # delay or sleep
    column: str
    corner: str
    device: spec.Dut
    netlist: str
    header: str  # text
    folder: str


def measure(run):
    """The figures of one run."""
    folder = Path(run.folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(run.header)
    return spec.measure(run.kind, run.device, header, run.netlist, folder)


def points(corners):
    """The delay corners and the sleep corners, each as (label, corner, header text)."""
    for name in (TYPICAL, SLOW, FAST):
        if name not in corners:
            raise KumoError(f"the limits file has no corner {name}")
    stated = [(name, corners[name], spec.header(corners[name])) for name in (TYPICAL, SLOW, FAST)]
    hot = (HOT_SLOW, corners[SLOW], spec.header(corners[SLOW], temp=HOT_C))
    return stated + [hot], stated


# TABLE
def _value(number):
    return f"{number:#.4g}".removesuffix(".")


NO_RATIO = "none, a figure is not positive"


def ratio(ours, kit):
    """ours / kit, or NO_RATIO where either figure is not positive, since no such ratio means anything."""
    if kit <= 0 or ours <= 0:
        return NO_RATIO
    return f"{ours / kit:#.3g}".removesuffix(".")


def list_table(title, header, rows):
    """An RST list-table."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        if len(row) != len(header):
            raise KumoError(f"table {title!r}: a row of {len(row)} cells under {len(header)} columns")
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return "\n".join(lines)


def comparison_rows(columns, delay_corners, sleep_corners, areas, figures):
    """Header, rows and refused ratios: each figure of the kit's cell and of ours at c and rc, with ours over
    the kit's."""
    kit, c, rc = columns
    wanted = [("area (um2)", None, None)]
    for key, what in (("rise_ns", "A to PAD, rising"), ("fall_ns", "A to PAD, falling"),
                      ("energy_rise_pJ", "energy of A rising"), ("energy_fall_pJ", "energy of A falling")):
        unit = "ns" if key.endswith("ns") else "pJ"
        wanted += [(f"{what}, {corner} ({unit})", "delay", (corner, key)) for corner, *_ in delay_corners]
    wanted += [(f"sleep leakage, {corner} (pA)", "sleep", (corner, "sleep_leakage_pA"))
               for corner, *_ in sleep_corners]
    rows, refused = [], []
    for label, kind, where in wanted:
        if kind is None:
            values = [areas[column] for column in columns]
        else:
            corner, key = where
            values = [figures[kind, column, corner][key] for column in columns]
        ratios = [ratio(values[1], values[0]), ratio(values[2], values[0])]
        refused += [f"{label} of {column}" for column, text in zip((c, rc), ratios) if text == NO_RATIO]
        rows.append([label, _value(values[0]), _value(values[1]), ratios[0], _value(values[2]), ratios[1]])
    return ["figure", kit, c, "c / kit", rc, "rc / kit"], rows, refused


def hand_rows(capacitances, hand, bench, short):
    total = sum(bench.values())
    rows = [[f"{node} (fF)", f"{value:.3g}"] for node, value in capacitances.items()]
    rows += [["sum (fF)", f"{sum(capacitances.values()):.3g}"],
             ["hand figure, VPWR^2 times the sum (pJ)", _value(hand)],
             ["delay bench, rise + fall (pJ)",
              f"{_value(bench['rise'])} + {_value(bench['fall'])} = {_value(total)}"],
             ["bench over hand", f"{total / hand:.3f}"],
             ["short circuit, rise + fall (pJ)", f"{_value(short['rise'])} + {_value(short['fall'])}, "
                                                 f"{sum(short.values()) / total:.1%} of the bench"]]
    return [["figure", "value"], rows]


def summary_rows(drivers, columns, kit_column, areas, figures):
    """One row for each driver strength: its rc netlist over the kit's cell, at the points of the rows."""
    header = ["driver", "area", f"rise, {SLOW}", f"fall, {SLOW}", f"rise, {HOT_SLOW}", f"fall, {HOT_SLOW}",
              f"energy, rise + fall, {TYPICAL}", f"sleep, {FAST}"]

    def energy(column):
        found = figures["delay", column, TYPICAL]
        return found["energy_rise_pJ"] + found["energy_fall_pJ"]

    picks = ((lambda column: areas[column]),
             *(lambda column, c=corner, k=key: figures["delay", column, c][k]
               for corner in (SLOW, HOT_SLOW) for key in ("rise_ns", "fall_ns")),
             energy,
             lambda column: figures["sleep", column, FAST]["sleep_leakage_pA"])
    rows = [[driver, *(ratio(pick(columns[driver, "rc"]), pick(kit_column)) for pick in picks)]
            for driver in drivers]
    return header, rows


def drivers_of(sizes):
    """kumo's drivers in sizes.toml, weakest first."""
    found = [name for name, table in sizes.items() if table["family"] == "txoe" and spec.CELL_NAME.match(name)]
    if not found:
        raise KumoError("sizes.toml holds no driver ku_txoe_N")
    return sorted(found, key=lambda name: int(spec.CELL_NAME.match(name).group(2)))


# STUDY
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kumo.ebufn")
    parser.add_argument("--netlists", default="build/study/ebufn", help="the c netlists of the kit's cell and ours")
    parser.add_argument("--extracted", default="build/extracted", help="the rc netlists of our drivers")
    parser.add_argument("--lef", default="build/lef", help="LEF of our drivers")
    parser.add_argument("--lib", default="lib/kumo__tt_025C_1v80.lib", help="Liberty with PAD's capacitance")
    parser.add_argument("--sizes", default="sizes.toml")
    parser.add_argument("--work", default="build/study/ebufn/run", help="run folders")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        return study(args)
    except KumoError as error:
        print(f"kumo: {error}", file=sys.stderr)
        return 1


def study(args):
    if args.jobs < 1:
        raise KumoError(f"--jobs {args.jobs} must be at least 1")
    sizes = sizes_file.load(args.sizes)
    drivers = drivers_of(sizes)
    if OURS not in drivers:
        raise KumoError(f"sizes.toml has no {OURS}, whose energy the hand figure checks")
    netlists = {"kit": Path(args.netlists) / f"{KIT}.spice"}
    for driver in drivers:
        netlists[driver, "c"] = Path(args.netlists) / f"{driver}.spice"
        netlists[driver, "rc"] = Path(args.extracted) / f"{driver}.spice"
    for tag, path in netlists.items():
        if not path.is_file():
            hint = "make extract" if tag[-1] == "rc" else f"signoff extract signoff/ebufn.toml {' '.join(drivers)} {KIT}"
            raise KumoError(f"{path}: no such netlist; run {hint} first")
    if not os.environ.get("PDK_ROOT"):
        raise KumoError("PDK_ROOT is not set, so the kit's LEF cannot be found")

    ours = {driver: spec.dut(driver, sizes[driver]) for driver in drivers}
    kit = kit_dut(netlists["kit"], cell_setup(OURS, sizes[OURS]))
    kit_column = f"{KIT.removeprefix('sky130_fd_sc_hd__')} (c)"
    columns = {"kit": kit_column}
    devices_of = {"kit": kit}
    areas = {kit_column: area_um2(Path(os.environ["PDK_ROOT"]) / KIT_LEF, KIT)}
    for driver in drivers:
        area = area_um2(Path(args.lef) / f"{driver}.lef", driver)
        for extraction in ("c", "rc"):
            columns[driver, extraction] = f"{driver} ({extraction})"
            devices_of[driver, extraction] = ours[driver]
            areas[columns[driver, extraction]] = area

    corners = spice.corners()
    delay_corners, sleep_corners = points(corners)
    work = Path(args.work)
    runs = [Run(kind, columns[tag], label, devices_of[tag], str(netlists[tag]), header,
                str(work / f"{kind}_{label}" / columns[tag].replace(" ", "").replace("(", "_").rstrip(")")))
            for kind, chosen in (("delay", delay_corners), ("sleep", sleep_corners))
            for label, corner, header in chosen for tag in columns]
    typical_header = work / "short_circuit" / "header.sp"
    typical_header.parent.mkdir(parents=True, exist_ok=True)
    typical_header.write_text(spec.header(corners[TYPICAL]))
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(measure, run) for run in runs]
        through = pool.submit(short_circuit, ours[OURS], typical_header, netlists[OURS, "rc"],
                              work / "short_circuit")
        figures = {(run.kind, run.column, run.corner): future.result() for run, future in zip(runs, futures)}
        short = through.result()
    seconds = time.monotonic() - started

    rc_typical = figures["delay", columns[OURS, "rc"], TYPICAL]
    bench = {edge: rc_typical[f"energy_{edge}_pJ"] for edge in ("rise", "fall")}
    capacitances = {"PAD": pad_capacitance_fF(args.lib), **node_capacitances_fF(netlists[OURS, "rc"])}
    hand = hand_energy_pJ(corners[TYPICAL].vdd, capacitances)

    refused = []
    print(list_table(f"Each driver's rc netlist over {KIT}'s c netlist",
                     *summary_rows(drivers, columns, kit_column, areas, figures)))
    for driver in drivers:
        labels = (kit_column, columns[driver, "c"], columns[driver, "rc"])
        header, rows, missing = comparison_rows(labels, delay_corners, sleep_corners, areas, figures)
        refused += missing
        print()
        print(list_table(f"{driver} against {KIT}", header, rows))
    print()
    print(list_table(f"Hand figure of the energy at {TYPICAL} ({OURS}, rc)",
                     *hand_rows(capacitances, hand, bench, short)))
    print()
    print(f"Made by `{COMMAND}` (.venv/bin/python -m kumo.ebufn) at commit {provenance.commit()}; {len(runs) + 1} "
          f"ngspice runs in {seconds:.0f} s on {args.jobs} workers; the kit's window is {kit.window_ns:.4g} ns, "
          + ", ".join(f"{driver}'s {ours[driver].window_ns:.4g} ns" for driver in drivers) + ".")
    if refused:
        raise KumoError(f"no ratio for {'; '.join(refused)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
