"""The decks of the specification's benches, shared by `signoff run` and the sizing loop."""

import math
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

from kumo import spice
from kumo.char.deck import DELAY_SHARE, RAMP_PER_SLEW, RELTOL, STEPS_PER_TRANSIENT
from kumo.char.netlist import read_subckt
from kumo.char.session import SETTLED_SHARE
from kumo.char.setup import setup as cell_setup
from kumo.errors import KumoError

# STATED POINTS
# A driver is timed from A into the pad load, a receiver from PAD into its core load.
PAD_LOAD_PF = 5.0
DRIVER_SLEW_NS = 0.4
RECEIVER_LOAD_PF = 0.01  # for each unit of drive
RECEIVER_SLEW_NS = 0.5

LEAKAGE_OPTIONS = ".option gmin=1e-15 abstol=1e-16"
START_NS = 0.5  # first input edge
VTC_STEP = 0.5e-3  # V
ECHO = re.compile(r"^kumo (\w+) ?(.*)$")
TIMEOUT = 600  # s
KINDS = ("delay", "sleep", "vtc")
CELL_NAME = re.compile(r"^ku_(txoe|rxen)_(\d+)$")


@dataclass(frozen=True)
class Dut:
    """A cell as the decks see it: its nets in port order, and its enable."""

    cell: str
    role: str  # driver or receiver
    nets: tuple  # deck net of each port, in the subckt's order
    enable: str  # deck net of the enable
    active_low: bool = False
    drive: int = 1
    window_ns: float = 0.0  # time for the output to settle after an edge
    ports: tuple = ()  # the subckt's own port names, where they differ from the deck's nets
    load: float = 0.0  # pF, where the bench takes another load than the stated one

    @property
    def data(self):
        return "A" if self.role == "driver" else "PAD"

    @property
    def output(self):
        return "PAD" if self.role == "driver" else "Y"

    @property
    def slew_ns(self):
        return DRIVER_SLEW_NS if self.role == "driver" else RECEIVER_SLEW_NS

    @property
    def stated_load_pf(self):
        return PAD_LOAD_PF if self.role == "driver" else RECEIVER_LOAD_PF * self.drive

    @property
    def load_pf(self):
        return self.load or self.stated_load_pf

    def enable_level(self, on):
        """The enable's level as a fraction of VPWR."""
        return int(on != self.active_low)

    def instance(self):
        return f"xdut {' '.join(self.nets)} {self.cell}"


def dut(cell, sizes, load_pf=0.0):
    """The Dut of one of kumo's drivers or receivers, into its stated load or into load_pf."""
    match = CELL_NAME.match(cell)
    if not match or match.group(1) != sizes["family"]:
        raise KumoError(f"{cell}: the spec benches take ku_txoe_N and ku_rxen_N, named for their drive")
    setup = cell_setup(cell, sizes)
    role = "driver" if sizes["family"] == "txoe" else "receiver"
    device = Dut(cell, role, setup.ports, "OE" if role == "driver" else "EN", drive=int(match.group(2)),
                 load=load_pf)
    return replace(device, window_ns=setup.settle_ns(device.load_pf))


def judged_loads(cell, sizes):
    """(least, stated, largest) load in pF of the data arc's Liberty load index, at which the sizing loop judges
    a trial's delay."""
    device = dut(cell, sizes)
    arc = next((arc for arc in cell_setup(cell, sizes).arcs
                if arc.related == device.data and arc.kind == "combinational"), None)
    if arc is None:
        raise KumoError(f"{cell}: no arc from {device.data} to {device.output}")
    loads = arc.loads.points
    stated = device.stated_load_pf
    if not any(math.isclose(load, stated, rel_tol=1e-9) for load in loads):
        raise KumoError(f"{cell}: the stated load of {stated:g} pF is not a point of its load index")
    return loads[0], stated, loads[-1]


# DECKS
SUPPLIES = ["vvpwr VPWR 0 {vdd}", "vvgnd VGND 0 0"]
# The supply's value, read in the control block, where the header's parameters are out of reach
SUPPLY = "let vpwr_v = @vvpwr[dc]"


def _level(high):
    return "{vdd}" if high else "0"


def delay(device):
    """Body of the delay deck: the data input rises and then falls, with the enable on. Echoes the 50 % delay of
    each output edge and the energy that VPWR delivers in its window, less the leakage of the state that the
    window ends in and, on the rising edge, less the charge that the load took from VPWR."""
    return [*_delay_preamble(device), *_delay_transient(device), "echo kumo done", ".endc"]


def delay_sweep(devices):
    """Body of a delay deck that times one cell into several loads, one transient each, in one session: devices
    are the same Dut into each load. Each transient's figures are echoed under the prefix l0_, l1_ and so on,
    straight after its own measures, since the next transient's plot hides them."""
    loads = [device.load_pf for device in devices]
    if not devices or len(set(loads)) != len(loads):
        raise KumoError(f"a delay sweep needs distinct loads, not {', '.join(f'{load:g}' for load in loads)} pF")
    lines = _delay_preamble(devices[0])
    for number, device in enumerate(devices):
        lines += [f"alter c_load = {device.load_pf * 1e-12:g}",
                  *_delay_transient(device, f"l{number}_")]
    return lines + ["echo kumo done", ".endc"]


def _delay_preamble(device):
    """Circuit and sources of the delay deck, and the leakage of both held states, before any transient."""
    ramp = device.slew_ns * RAMP_PER_SLEW
    return [device.instance(), *SUPPLIES,
            f"v_en {device.enable} 0 {_level(device.enable_level(True))}",
            f"v_in {device.data} 0 dc 0 pwl(0 0 {_ns(START_NS)} 0 {_ns(START_NS + ramp)} {{vdd}} "
            f"{_ns(START_NS + ramp + device.window_ns)} {{vdd}} {_ns(START_NS + 2 * ramp + device.window_ns)} 0)",
            f"c_load {device.output} 0 {device.load_pf * 1e-12:g}",
            f".option reltol={RELTOL:g}",
            ".control",
            "set noaskquit",
            SUPPLY,
            f"let half = vpwr_v * {DELAY_SHARE:g}",
            # each operating point's vectors stay in its own plot, so the currents are kept as variables
            "op",
            "let leak = i(vvpwr)",
            'set leak_fall = "$&leak"',
            "alter v_in dc = $&vpwr_v",
            "op",
            "let leak = i(vvpwr)",
            'set leak_rise = "$&leak"',
            "alter v_in dc = 0",
            "echo kumo vpwr $&vpwr_v"]


def _delay_transient(device, prefix=""):
    """One transient into the device's load, its measures and its echoes under prefix. The input's edges follow
    the load's window, so the source is set again for each load."""
    ramp = device.slew_ns * RAMP_PER_SLEW
    window = device.window_ns
    rise_at = START_NS
    fall_at = rise_at + ramp + window
    end = fall_at + ramp + window
    step = end / STEPS_PER_TRANSIENT
    last = end - step  # a search at the very end of a transient finds no point
    data, out = device.data, device.output
    lines = [f"alter @v_in[pwl] = [ 0 0 {_ns(rise_at)} 0 {_ns(rise_at + ramp)} $&vpwr_v {_ns(fall_at)} $&vpwr_v "
             f"{_ns(fall_at + ramp)} 0 ]" if prefix else "",
             f"tran {_ns(step)} {_ns(end)} 0 {_ns(step)}",
             f"meas tran {prefix}v_start find v({out}) at={_ns(rise_at)}"]
    for tag, begin, finish in (("rise", rise_at, fall_at), ("fall", fall_at, last)):
        lines += [f"meas tran {prefix}delay_{tag} trig v({data}) val=$&half {tag}=1 targ v({out}) val=$&half {tag}=1",
                  f"meas tran {prefix}q_{tag} integ i(vvpwr) from={_ns(begin)} to={_ns(finish)}",
                  f"meas tran {prefix}v_{tag} find v({out}) at={_ns(finish)}",
                  f"let {prefix}e_{tag} = -vpwr_v * ({prefix}q_{tag} - $leak_{tag} * {_ns(finish - begin)})"]
    lines += [f"let {prefix}e_rise = {prefix}e_rise - {device.load_pf * 1e-12:g} * vpwr_v * "
              f"({prefix}v_rise - {prefix}v_start)"]
    lines += [f"echo kumo {prefix}{name}_{tag} $&{prefix}{name}_{tag}"
              for tag in ("rise", "fall") for name in ("delay", "v", "e")]
    if not prefix:
        lines += [f"echo kumo leak_{tag} $leak_{tag}" for tag in ("rise", "fall")]
    return [line for line in lines if line]


def _ns(ns):
    return f"{ns * 1e-9:.6g}"


def sleep_states(device):
    """The sleep states: {name: {net: fraction of VPWR}}, the enable off."""
    off = {device.enable: device.enable_level(False)}
    rails = (("0", 0), ("VPWR", 1))
    if device.role == "driver":
        return {f"A={a} PAD={pad}": {**off, "A": a_level, "PAD": pad_level}
                for a, a_level in rails for pad, pad_level in rails}
    return {f"PAD={pad}": {**off, "PAD": level} for pad, level in (rails[0], ("VPWR/2", 0.5), rails[1])}


def _source(net):
    return f"v_{net.lower()}"


def sleep(device):
    """Body of the sleep deck: an operating point in each state, echoing the voltage and current of every
    source, so that the power that all of them deliver can be summed."""
    states = sleep_states(device)
    nets = list(dict.fromkeys(net for state in states.values() for net in state))
    lines = [device.instance(), *SUPPLIES, *(f"{_source(net)} {net} 0 0" for net in nets),
             LEAKAGE_OPTIONS, ".control", "set noaskquit", SUPPLY]
    for number, (name, state) in enumerate(states.items()):
        lines.append(f"* state {number}: {name}")
        for net, level in state.items():
            lines += [f"let level = {level:g} * vpwr_v", f"alter {_source(net)} dc = $&level"]
        lines.append("op")
        for source, net in (("vvpwr", "VPWR"), *((_source(net), net) for net in nets)):
            lines += [f"let v_{number}_{source} = v({net})", f"let i_{number}_{source} = i({source})",
                      f"echo kumo v_{number}_{source} $&v_{number}_{source}",
                      f"echo kumo i_{number}_{source} $&i_{number}_{source}"]
    lines += ["echo kumo done", ".endc"]
    return lines


def vtc(device):
    """Body of the transfer-curve deck: PAD swept with the enable on, Y written against it."""
    return [device.instance(), *SUPPLIES,
            f"v_en {device.enable} 0 {_level(device.enable_level(True))}",
            "v_pad PAD 0 0",
            ".control",
            "set noaskquit",
            SUPPLY,
            "echo kumo vpwr $&vpwr_v",
            f"dc v_pad 0 $&vpwr_v {VTC_STEP:g}",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata vtc.dat v(PAD) v(Y)",
            "echo kumo done",
            ".endc"]


BODIES = {"delay": delay, "sleep": sleep, "vtc": vtc}


def text(kind, device, header, netlist, body=None):
    """The whole deck: title, the corner's header, the cell's netlist, then the body of kind, or body where
    given."""
    if kind not in BODIES:
        raise KumoError(f"no spec bench {kind!r}; the benches are {', '.join(KINDS)}")
    if kind == "vtc" and device.role != "receiver":
        raise KumoError(f"{device.cell}: the vtc bench takes a receiver")
    return "\n".join([f"* kumo {kind} bench of {device.cell}", f".include {Path(header).resolve()}",
                      f".include {Path(netlist).resolve()}", *(body or BODIES[kind](device)), ".end"]) + "\n"


def header(corner, temp=None):
    """A header like signoff's: the corner's models, temperature and supply."""
    temp = corner.temp if temp is None else temp
    title = corner.name if temp == corner.temp else f"{corner.name} at {temp:g} C"
    return "\n".join([f"* {title}", *spice.model_lines(corner.process), f".temp {temp:g}",
                      f".param vdd={corner.vdd:g}"]) + "\n"


# RUNS
def echoes(log, where):
    """{name: value} of every `kumo NAME VALUE` line; the deck's last line must be there."""
    values, done = {}, False
    for line in log.splitlines():
        line = line.strip()
        if line == "kumo done":
            done = True
            continue
        match = ECHO.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        try:
            number = float(value)
        except ValueError:
            raise KumoError(f"{where}: no {name} was measured"
                            + (f" (ngspice printed {value!r})" if value else "")) from None
        if not math.isfinite(number):
            raise KumoError(f"{where}: {name} is {value}")
        values[name] = number
    if not done:
        raise KumoError(f"{where}: ngspice stopped before the end of the deck")
    return values


def simulate(kind, device, header_path, netlist, folder, body=None):
    """Runs one bench deck in folder and returns what it echoed; any error, a missing echo or a netlist that is
    not the cell's stops it."""
    netlist = Path(netlist)
    read_subckt(netlist, device.cell, device.ports or device.nets)
    if not Path(header_path).is_file():
        raise KumoError(f"{header_path}: no such header")
    folder = Path(folder)
    done, log = spice.batch(folder, text(kind, device, header_path, netlist, body), f"{kind} of {device.cell}",
                            TIMEOUT)
    where = f"{kind} bench of {device.cell} (log {folder / 'ngspice.log'})"
    errors = [line.strip() for line in log.splitlines() if spice.ERROR.search(line) or "failed!" in line]
    if errors:
        raise KumoError(f"{where}: {errors[0]}")
    if done.returncode:
        raise KumoError(f"{where}: ngspice exited with {done.returncode}")
    return echoes(log, where)


# FIGURES
def delay_figures(device, echoed):
    """delay_ns (the worse edge), each edge's delay and energy. An output that ends a window short of its rail
    is refused, since the next edge and the energy would then be wrong."""
    vpwr = echoed["vpwr"]
    for tag, rail in (("rise", vpwr), ("fall", 0.0)):
        if abs(echoed[f"v_{tag}"] - rail) > SETTLED_SHARE * vpwr:
            raise KumoError(f"{device.cell}: {device.output} ends the {tag} window at {echoed[f'v_{tag}']:.4g} V, "
                            f"more than {SETTLED_SHARE:.0%} of the swing from {rail:g} V")
    rise, fall = echoed["delay_rise"] * 1e9, echoed["delay_fall"] * 1e9
    for tag, value in (("rise", rise), ("fall", fall)):
        if value <= 0:
            raise KumoError(f"{device.cell}: the {tag} delay is {value:g} ns; the output moved before its input")
    for tag in ("rise", "fall"):
        if echoed[f"e_{tag}"] < 0:
            raise KumoError(f"{device.cell}: the {tag} energy is {echoed[f'e_{tag}'] * 1e12:.4g} pJ, below zero, "
                            f"so the window or the load's charge is wrong")
    return {"delay_ns": max(rise, fall), "rise_ns": rise, "fall_ns": fall,
            "energy_rise_pJ": echoed["e_rise"] * 1e12, "energy_fall_pJ": echoed["e_fall"] * 1e12}


def state_powers(device, echoed):
    """{state: power that all sources deliver, over VPWR, in pA}. A source delivers -V I, since ngspice gives
    the current into its positive node."""
    result = {}
    for number, name in enumerate(sleep_states(device)):
        sources = [key[len(f"i_{number}_"):] for key in echoed if key.startswith(f"i_{number}_")]
        if "vvpwr" not in sources:
            raise KumoError(f"{device.cell}: state {name} was not simulated")
        vpwr = echoed[f"v_{number}_vvpwr"]
        power = -sum(echoed[f"v_{number}_{source}"] * echoed[f"i_{number}_{source}"] for source in sources)
        result[name] = power / vpwr * 1e12
    return result


def worst_state(powers, expected):
    """(state, figure) of the largest figure; every expected state must be there."""
    missing = [name for name in expected if name not in powers]
    if missing:
        raise KumoError(f"no figure for the state {', '.join(missing)}")
    if not powers:
        raise KumoError("no state was measured")
    name = max(powers, key=lambda state: powers[state])
    return name, powers[name]


def sleep_figures(device, echoed):
    powers = state_powers(device, echoed)
    name, worst = worst_state(powers, sleep_states(device))
    if worst <= 0:
        raise KumoError(f"{device.cell}: the worst sleep state draws {worst:g} pA, so nothing was measured")
    return {"sleep_leakage_pA": worst}, name, powers


def read_vtc(path):
    """(PAD, Y) lists from the wrdata file of the vtc deck."""
    path = Path(path)
    if not path.is_file():
        raise KumoError(f"{path}: no such file, so the vtc deck wrote no curve")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise KumoError(f"{path}: holds fewer than two points")
    header, rows = [name.lower() for name in rows[0]], rows[1:]
    if "v(pad)" not in header or "v(y)" not in header:
        raise KumoError(f"{path}: the header {' '.join(header)} lacks v(pad) or v(y)")
    columns = header.index("v(pad)"), header.index("v(y)")
    try:
        if any(len(row) != len(header) for row in rows):
            raise ValueError
        pad = [float(row[columns[0]]) for row in rows]
        y = [float(row[columns[1]]) for row in rows]
    except ValueError:
        raise KumoError(f"{path}: not a table of numbers under its header") from None
    if not all(map(math.isfinite, pad + y)):
        raise KumoError(f"{path}: a value is not finite")
    if any(b <= a for a, b in zip(pad, pad[1:])):
        raise KumoError(f"{path}: PAD does not rise from row to row")
    return pad, y


def input_levels(pad, y, vpwr):
    """(VIL, VIH, switching point) in V: the PAD levels where dY/dPAD is 1 next below and next above the PAD
    level where Y crosses VPWR/2."""
    half = vpwr / 2
    crossing = next((i for i in range(len(y) - 1) if y[i] < half <= y[i + 1]), None)
    if crossing is None:
        raise KumoError("Y never crosses VPWR/2 on the way up")
    switch = pad[crossing] + (half - y[crossing]) * (pad[crossing + 1] - pad[crossing]) / (y[crossing + 1] - y[crossing])
    middles = [(a + b) / 2 for a, b in zip(pad, pad[1:])]
    slopes = [(y1 - y0) / (p1 - p0) for p0, p1, y0, y1 in zip(pad, pad[1:], y, y[1:])]

    def between(i):
        s0, s1 = slopes[i], slopes[i + 1]
        return middles[i] + (1 - s0) * (middles[i + 1] - middles[i]) / (s1 - s0)

    below = [i for i in range(len(slopes) - 1) if middles[i + 1] <= switch and slopes[i] < 1 <= slopes[i + 1]]
    above = [i for i in range(len(slopes) - 1) if middles[i] >= switch and slopes[i] >= 1 > slopes[i + 1]]
    if not below or not above:
        raise KumoError(f"dY/dPAD does not pass 1 {'below' if not below else 'above'} the switching point "
                        f"({switch:.4g} V)")
    return between(below[-1]), between(above[0]), switch


def vtc_figures(device, echoed, folder):
    vpwr = echoed["vpwr"]
    vil, vih, switch = input_levels(*read_vtc(Path(folder) / "vtc.dat"), vpwr)
    return {"vil_frac": vil / vpwr, "vih_frac": vih / vpwr, "switch_frac": switch / vpwr}


def measure(kind, device, header_path, netlist, folder):
    """The figures of one bench on one netlist."""
    echoed = simulate(kind, device, header_path, netlist, folder)
    try:
        if kind == "delay":
            return delay_figures(device, echoed)
        if kind == "sleep":
            figures, worst, powers = sleep_figures(device, echoed)
            return {**figures, **{f"state_{_tag(name)}_pA": value for name, value in powers.items()}}
        return vtc_figures(device, echoed, folder)
    except KeyError as missing:
        raise KumoError(f"{kind} bench of {device.cell}: ngspice echoed no {missing}") from None


def measure_sweep(devices, header_path, netlist, folder):
    """{load in pF: delay figures} of one cell into each device's load, in one ngspice session."""
    echoed = simulate("delay", devices[0], header_path, netlist, folder, delay_sweep(devices))
    result = {}
    for number, device in enumerate(devices):
        prefix = f"l{number}_"
        own = {name[len(prefix):]: value for name, value in echoed.items() if name.startswith(prefix)}
        try:
            result[device.load_pf] = delay_figures(device, {**own, "vpwr": echoed["vpwr"]})
        except KeyError as missing:
            raise KumoError(f"delay bench of {device.cell} into {device.load_pf:g} pF: ngspice echoed no "
                            f"{missing}") from None
    return result


def _tag(state):
    return re.sub(r"\W+", "_", state.replace("VPWR/2", "half").replace("=", "")).strip("_").lower()


# COMMAND BENCH
def command(kind, cell, sizes):
    """Runs as signoff's command bench: reads the header and netlist that signoff names, works in its run
    folder, and returns the lines to print."""
    names = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR")}
    unset = [f"SIGNOFF_{name}" for name, value in names.items() if not value]
    if unset:
        raise KumoError(f"{', '.join(unset)} not set; signoff run sets them for a command bench")
    figures = measure(kind, dut(cell, sizes), names["HEADER"], names["NETLIST"], names["DIR"])
    return [f"{name} = {value:.6g}" for name, value in figures.items()]
