"""The seed figures of the central driver and receiver: Liberty entries at each corner, and ss at 100 C."""

from pathlib import Path

from kumo import sizes as sizes_file
from kumo import provenance, spice
from kumo.char import deck as decks
from kumo.char import liberty, read, run, session, verilog
from kumo.char.setup import setup as cell_setup
from kumo.char.verilog import STATED_LOAD_PF, STATED_SLEW_NS
from kumo.errors import KumoError

DRIVER, RECEIVER = "ku_txoe_8", "ku_rxen_1"
HOT_SLOW = spice.Corner("ss_100C_1v60", "ss", 1.6, 100)

# (label, cell, output, related, figure); a related of None is the output's capacitance
ROWS = (("A to PAD, rising, into 5 pF (ns)", DRIVER, "PAD", "A", "cell_rise"),
        ("A to PAD, falling, into 5 pF (ns)", DRIVER, "PAD", "A", "cell_fall"),
        ("PAD to Y, rising, into 10 fF (ns)", RECEIVER, "Y", "PAD", "cell_rise"),
        ("PAD to Y, falling, into 10 fF (ns)", RECEIVER, "Y", "PAD", "cell_fall"),
        ("PAD capacitance, driver off (pF)", DRIVER, "PAD", None, "capacitance"))


def from_liberty(path):
    """Each row's figure from one Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise KumoError(f"{path}: no such Liberty file; run make lib first")
    library = read.parse(path.read_text())
    figures = []
    for _, cell, output, related, figure in ROWS:
        if related is None:
            pin = library.one("cell", cell).one("pin", output)
            if "capacitance" not in pin.attributes:
                raise KumoError(f"{path}: {cell} pin {output} has no capacitance")
            figures.append(float(pin.attributes["capacitance"]))
            continue
        figures.append(verilog.value(library, cell, verilog.Entry(figure, output, related, "combinational", figure)))
    return figures


def _point(cell_points, related):
    for point in cell_points:
        if point.kind == "combinational" and point.arc.related == related and \
                point.slew == STATED_SLEW_NS[related] and point.load == STATED_LOAD_PF[point.arc.output]:
            return point
    raise KumoError(f"no combinational point at the stated slew and load for {related}")


def _capacitance_points(cell_points, pin):
    found = tuple(point for point in cell_points if point.kind == "capacitance" and point.pin == pin)
    if not found:
        raise KumoError(f"no capacitance point for {pin}")
    return found


def hot_slow(sizes, extracted, work):
    """The same figures from sessions at ss, 1.6 V and 100 C, which no Liberty corner holds."""
    driver_setup = cell_setup(DRIVER, sizes[DRIVER])
    driver_points = decks.points(driver_setup)
    receiver_points = decks.points(cell_setup(RECEIVER, sizes[RECEIVER]))
    driver = (_point(driver_points, "A"), *_capacitance_points(driver_points, "PAD"))
    receiver = (_point(receiver_points, "PAD"),)
    jobs = [session.Job(DRIVER, sizes[DRIVER], HOT_SLOW, str(Path(extracted) / f"{DRIVER}.spice"),
                        str(Path(work) / DRIVER), driver),
            session.Job(RECEIVER, sizes[RECEIVER], HOT_SLOW, str(Path(extracted) / f"{RECEIVER}.spice"),
                        str(Path(work) / RECEIVER), receiver)]
    driven, received = run(jobs)
    arc, pad_y = driven.values[0], received.values[0]
    rise, fall = liberty.Cell(DRIVER, driver_setup, 0.0, driven).capacitance["PAD"]
    return [arc["delay_a"] * 1e9, arc["delay_b"] * 1e9, pad_y["delay_a"] * 1e9, pad_y["delay_b"] * 1e9,
            (rise + fall) / 2]


def main(args):
    sizes = sizes_file.load(args.sizes)
    corners = list(spice.corners().values())
    columns = [from_liberty(Path("build/lib") / f"kumo__{corner.name}.lib") for corner in corners]
    columns.append(hot_slow(sizes, args.extracted, args.work))
    names = [corner.name for corner in corners] + [HOT_SLOW.name]
    width = max(len(row[0]) for row in ROWS)
    rule = " ".join(["=" * width] + ["=" * max(len(n), 8) for n in names])
    print(rule)
    print(" ".join(["figure".ljust(width)] + [n.ljust(max(len(n), 8)) for n in names]))
    print(rule)
    for i, row in enumerate(ROWS):
        print(" ".join([row[0].ljust(width)] + [f"{column[i]:.4g}".ljust(max(len(n), 8))
                                                for column, n in zip(columns, names)]).rstrip())
    print(rule)
    print(f"Made by `make seed-table` at commit {provenance.commit()}; input slews {STATED_SLEW_NS['A']:g} ns on A "
          f"and {STATED_SLEW_NS['PAD']:g} ns on PAD.")
    return 0
