"""Hand figures of the inverter study: the switching threshold by the square law, the VTC and the transient
from the devices' DC currents and the output capacitance. Run from the project's root:
.venv/bin/python benches/inverter_hand.py [--work build/studies/inverter]"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kumo import spice  # noqa: E402
from kumo.errors import KumoError  # noqa: E402

VDD = 1.8
TEMP = 25
PROCESSES = ("tt", "ss", "ff")
STEP = 0.02  # V, of the device tables
FIT_VGS = (0.8, 1.0)  # V, the two saturation points of the square-law fit, at |VDS| = VDD / 2
OUTPUT_LEVELS = (0.1, 0.5, 0.9, 1.3, 1.7)  # V, where the output capacitance is read
INPUT_LEVELS = (0.0, VDD)  # V, with the input low and high; the model interpolates between them
STEP_S = 0.2e-12  # of the transient model
PULSE = (1e-9, 1e-9, 4e-9, 10e-9)  # rise, fall, width and period of the tutorial's input
VTC_STEP = 1e-3

# THE TWO INVERTERS
# device lines for the DC tables: the extracted inv_1000_1600_4 has four fingers of each device
DEVICES = {
    "inv4": ("XN d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=4",
             "XP d g 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=1.6 nf=1 m=4"),
    "ref": ("XN d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "XP d g 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"),
}


def reference_subckt():
    """The reference inverter as the benches write it."""
    text = (ROOT / "benches" / "inverter_vtc.sp").read_text()
    match = re.search(r"^\.subckt ref_inverter.*?^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise KumoError("benches/inverter_vtc.sp: no .subckt ref_inverter")
    return match.group(0)


def _run(folder, process, body, what):
    text = "\n".join([f"* {what}", *spice.model_lines(process), f".temp {TEMP}", *body, ".end"]) + "\n"
    done, log = spice.batch(folder, text, what)
    errors = [line for line in log.splitlines() if spice.ERROR.search(line)]
    if done.returncode or errors:
        raise KumoError(f"{what}: {errors[0] if errors else f'ngspice exited with {done.returncode}'}")
    return log


# DEVICE CURRENTS
def tables(folder, process, inverter):
    """Drain current magnitudes of the nfet and the pfet, indexed [|VGS|, |VDS|] on a STEP grid to VDD."""
    result = []
    for device, sign in zip(DEVICES[inverter], (1, -1)):
        name = "n" if sign > 0 else "p"
        body = [device, "Vd d 0 0", "Vg g 0 0", ".control",
                f"dc Vd 0 {sign * VDD:g} {sign * STEP:g} Vg 0 {sign * VDD:g} {sign * STEP:g}",
                f"wrdata {name}.dat i(Vd)", ".endc"]
        _run(Path(folder) / f"{inverter}_{name}", process, body, f"{inverter} {name}fet currents at {process}")
        data = np.loadtxt(Path(folder) / f"{inverter}_{name}" / f"{name}.dat")
        points = round(VDD / STEP) + 1
        if data.shape[0] != points * points:
            raise KumoError(f"{inverter} {name}fet table at {process}: {data.shape[0]} rows, not {points ** 2}")
        result.append(np.abs(data[:, 1]).reshape(points, points))
    return result


def current(table, vgs, vds):
    """Bilinear interpolation in a device table."""
    last = table.shape[0] - 2
    x = min(max(vgs, 0.0), VDD) / STEP
    y = min(max(vds, 0.0), VDD) / STEP
    i, j = min(int(x), last), min(int(y), last)
    u, v = x - i, y - j
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


# SWITCHING THRESHOLD BY THE SQUARE LAW
def square_law(table):
    """(VT, k) with I = k / 2 (VGS - VT)^2, through the two points FIT_VGS at |VDS| = VDD / 2."""
    (v1, v2), vds = FIT_VGS, VDD / 2
    s1, s2 = math.sqrt(current(table, v1, vds)), math.sqrt(current(table, v2, vds))
    slope = (s2 - s1) / (v2 - v1)
    return v1 - s1 / slope, 2 * slope * slope


def threshold(nfet, pfet):
    """VSW where both devices saturate with equal currents: (VDD - |VTp| + r VTn) / (1 + r), r = sqrt(kn / kp)."""
    (vtn, kn), (vtp, kp) = square_law(nfet), square_law(pfet)
    r = math.sqrt(kn / kp)
    return (VDD - vtp + r * vtn) / (1 + r)


# VTC FROM THE DEVICE CURRENTS
def output(nfet, pfet, vin):
    """The output at which the two currents are equal, by bisection."""
    low, high = 0.0, VDD
    for _ in range(40):
        middle = (low + high) / 2
        if current(nfet, vin, middle) > current(pfet, VDD - vin, VDD - middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def vtc(nfet, pfet):
    """VIL and VIH where the slope is -1, first and second, with VOH and VOL there."""
    inputs = np.arange(0, VDD + VTC_STEP / 2, VTC_STEP)
    outputs = np.array([output(nfet, pfet, v) for v in inputs])
    slope = np.gradient(outputs, inputs)
    below = np.nonzero(slope <= -1)[0]
    if len(below) == 0:
        raise KumoError("the VTC never reaches a slope of -1")
    first, last = below[0], below[-1]
    return {"vil": inputs[first], "voh": outputs[first], "vih": inputs[last], "vol": outputs[last]}


# OUTPUT CAPACITANCE
def capacitance(folder, process, inverter, netlist):
    """Small-signal capacitance at the output at 1 MHz (F), [input level][output level] on INPUT_LEVELS by
    OUTPUT_LEVELS, with input and output held by ideal sources."""
    if inverter == "inv4":
        head = [f".include {netlist}", "xdut a y vcc 0 inv_1000_1600_4"]
    else:
        head = [reference_subckt(), "xdut y a vcc 0 ref_inverter"]
    body = [*head, f"Vvcc vcc 0 {VDD:g}", "Vin a 0 0", "Vout y 0 dc 0 ac 1", ".control"]
    for level in INPUT_LEVELS:
        body.append(f"alter Vin dc = {level:g}")
        for vout in OUTPUT_LEVELS:
            body += [f"alter Vout dc = {vout:g}", "ac lin 1 1e6 1e6",
                     "let c = -imag(i(Vout)) / (2 * pi * 1e6)", f"echo cout {level:g} {vout:g} $&c"]
    body.append(".endc")
    log = _run(Path(folder) / f"{inverter}_cout", process, body, f"{inverter} output capacitance at {process}")
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "cout":
            found[(float(words[1]), float(words[2]))] = float(words[3])
    if len(found) != len(INPUT_LEVELS) * len(OUTPUT_LEVELS) or min(found.values()) <= 0:
        raise KumoError(f"{inverter} output capacitance at {process}: read {found}")
    return np.array([[found[(level, v)] for v in OUTPUT_LEVELS] for level in INPUT_LEVELS])


def output_capacitance(table, vin, vout):
    """Bilinear interpolation in the capacitance readings."""
    by_input = [np.interp(vout, OUTPUT_LEVELS, row) for row in table]
    return np.interp(vin, INPUT_LEVELS, by_input)


# TRANSIENT MODEL
def pulse(t):
    rise, fall, width, period = PULSE
    t = t % period
    if t < rise:
        return VDD * t / rise
    if t < rise + width:
        return VDD
    if t < rise + width + fall:
        return VDD * (1 - (t - rise - width) / fall)
    return 0.0


def _cross(times, values, level, rising, count):
    seen = 0
    for a in range(1, len(values)):
        if (values[a - 1] < level <= values[a]) if rising else (values[a - 1] > level >= values[a]):
            seen += 1
            if seen == count:
                share = (level - values[a - 1]) / (values[a] - values[a - 1])
                return times[a - 1] + share * (times[a] - times[a - 1])
    raise KumoError(f"the model's output never crosses {level:g} V {'rising' if rising else 'falling'} "
                    f"{count} times")


def transient(nfet, pfet, cout, end=20e-9):
    """C(vin, vout) dVout/dt = Ip - In on the tutorial's pulse; rise and fall from 10 % to 90 % on the second
    period, and the delay from the input's first rise to the output's first fall at 50 %, in ns."""
    steps = int(round(end / STEP_S))
    times = np.arange(1, steps + 1) * STEP_S
    inputs = np.array([pulse(t) for t in times])
    outputs = np.empty(steps)
    v = VDD
    for k in range(steps):
        vin = pulse(k * STEP_S)
        c = output_capacitance(cout, vin, v)
        v += (current(pfet, VDD - vin, VDD - v) - current(nfet, vin, v)) / c * STEP_S
        outputs[k] = v
    low, half, high = 0.1 * VDD, 0.5 * VDD, 0.9 * VDD
    return {"t_rise": (_cross(times, outputs, high, True, 2) - _cross(times, outputs, low, True, 2)) * 1e9,
            "t_fall": (_cross(times, outputs, low, False, 2) - _cross(times, outputs, high, False, 2)) * 1e9,
            "t_delay": (_cross(times, outputs, half, False, 1) - _cross(times, inputs, half, True, 1)) * 1e9}


def figures(folder, process, inverter, netlist):
    nfet, pfet = tables(folder, process, inverter)
    result = {"vsw": threshold(nfet, pfet), **vtc(nfet, pfet)}
    result.update(transient(nfet, pfet, capacitance(folder, process, inverter, netlist)))
    return result


def extract(work):
    """The extracted inv_1000_1600_4, as signoff writes it."""
    target = Path(work) / "extracted"
    done = subprocess.run(["signoff", "extract", "signoff/inverter.toml", "inv_1000_1600_4", "--to", str(target),
                           "--out", str(Path(work) / "extract")], cwd=ROOT, capture_output=True, text=True)
    netlist = target / "inv_1000_1600_4.spice"
    if done.returncode or not netlist.is_file():
        raise KumoError(f"signoff extract of inv_1000_1600_4 failed: {(done.stderr or done.stdout).strip()[-300:]}")
    return netlist.resolve()


NAMES = ("vsw", "vil", "vih", "vol", "voh", "t_rise", "t_fall", "t_delay")

# ROWS
# Each bound is the hand figure of inv_1000_1600_4 at one process, widened by a share that still catches a
# factor of 2 and, for rise and fall, a swapped edge.
TOLERANCES = {"vsw": 0.05, "vil": 0.05, "vih": 0.05, "voh": 0.05, "vol": 0.10,
              "t_rise": 0.08, "t_fall": 0.08, "t_delay": 0.30}
UNITS = {"vsw": "V", "vil": "V", "vih": "V", "vol": "V", "voh": "V", "t_rise": "ns", "t_fall": "ns", "t_delay": "ns"}
BENCHES = {"t_rise": "inverter_tran", "t_fall": "inverter_tran", "t_delay": "inverter_tran"}
ABOUT = {"vsw": "input where the output crosses VPWR/2", "vil": "input at the first slope of -1",
         "vih": "input at the second slope of -1", "vol": "output at VIH", "voh": "output at VIL",
         "t_rise": "output 10 % to 90 %, second period", "t_fall": "output 90 % to 10 %, second period",
         "t_delay": "input rising to output falling, at 50 %"}


def rows(hand):
    """[[spec]] rows of signoff/inverter.toml from the hand figures {process: {name: value}} of inv4."""
    lines = []
    for process in PROCESSES:
        for name in NAMES:
            value, share = hand[process][name], TOLERANCES[name]
            lines += ["", "[[spec]]", f'name = "{name}_inv4_{process}"',
                      f'figure = "{BENCHES.get(name, "inverter_vtc")}.{name}_inv4"',
                      f"min = {value * (1 - share):.4g}", f"max = {value * (1 + share):.4g}",
                      f'unit = "{UNITS[name]}"', 'cell = "inv_1000_1600_4"', f'corners = ["{process}"]',
                      f'reason = "the hand figure is that of the {process} process"',
                      f'about = "{ABOUT[name]}; hand figure {value:.4g} {UNITS[name]}, within {share:.0%}"']
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/inverter_hand.py")
    parser.add_argument("--work", default="build/studies/inverter")
    parser.add_argument("--rows", action="store_true", help="print the [[spec]] rows instead of the figures")
    args = parser.parse_args(argv)
    work = (ROOT / args.work).resolve()
    try:
        netlist = extract(work)
        hand = {}
        for process in PROCESSES:
            # the rows hold inv_1000_1600_4 alone
            for inverter in ("inv4",) if args.rows else ("ref", "inv4"):
                found = figures(work / process, process, inverter, netlist)
                hand.setdefault(process, {})[inverter] = found
                if not args.rows:
                    print(" ".join(f"{name}_{inverter}_{process} = {found[name]:.4g}" for name in NAMES))
        if args.rows:
            print("\n".join(rows({process: hand[process]["inv4"] for process in PROCESSES})))
    except KumoError as error:
        print(f"inverter_hand: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
