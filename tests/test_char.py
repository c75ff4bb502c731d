import dataclasses
import os
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from conftest import CASES, ROOT, cdl_devices, kumo
from test_spec_benches import measure
from kumo import sizes as sizes_file
from kumo import spice
from kumo.char import deck as decks
from kumo.char import liberty, read, run, session, tables, verilog, workers
from kumo.char.netlist import read_subckt
from kumo.char.setup import setup as cell_setup
from kumo.errors import KumoError

CHAR = CASES / "char"
EXTRACTED = ROOT / "build" / "extracted"
TT = spice.corners()["tt_025C_1v80"]
FF = spice.corners()["ff_100C_1v95"]
TXOE_PORTS = ("A", "OE", "PAD", "VPWR", "VGND")


def library_sizes():
    return sizes_file.load(ROOT / "sizes.toml")


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make extract first"
    return str(path)


def arc_points(cell, kind, slew, load=None):
    """The points of one kind at one slew, and at one load unless load is None."""
    sizes = library_sizes()[cell]
    return tuple(p for p in decks.points(cell_setup(cell, sizes))
                 if p.kind == kind and p.slew == slew and (load is None or p.load == load))


# INDEX GRIDS
def test_index_refuses_unsorted_points():
    with pytest.raises(KumoError, match="not strictly rising"):
        tables.Index("pad load", (0.5, 2.0, 1.0, 20.0))


def test_index_refuses_a_repeated_point():
    with pytest.raises(KumoError, match="not strictly rising"):
        tables.Index("pad load", (0.5, 5.0, 5.0, 20.0))


def test_index_refuses_a_load_just_outside_its_span():
    with pytest.raises(KumoError, match="must span 0.5 to 20"):
        tables.Index("pad load", (0.5, 5.0, 20.01), tables.PAD_LOAD_SPAN)
    with pytest.raises(KumoError, match="must span 0.5 to 20"):
        tables.Index("pad load", (0.49, 5.0, 20.0), tables.PAD_LOAD_SPAN)


def test_index_refuses_zero_and_a_single_point():
    with pytest.raises(KumoError, match="above zero"):
        tables.Index("core load", (0.0, 0.2))
    with pytest.raises(KumoError, match="at least two"):
        tables.Index("core load", (0.2,))


def test_the_library_grids_span_the_specified_ranges():
    assert (tables.PAD_LOADS.points[0], tables.PAD_LOADS.points[-1]) == (0.5, 20.0)
    assert 5.0 in tables.PAD_LOADS.points
    assert (tables.CORE_LOADS.points[0], tables.CORE_LOADS.points[-1]) == (0.001, 0.2)
    assert tables.PAD_SLEWS.points[-1] == 5.0 and tables.CORE_SLEWS.points[-1] == 1.5
    assert len(tables.CORE_SLEWS) == len(tables.PAD_LOADS) == 7 and len(tables.ENABLE_SLEWS) == 3


def test_lookup_outside_the_span_is_refused():
    with pytest.raises(KumoError, match="outside its span"):
        tables.PAD_LOADS.bracket(20.0001)
    with pytest.raises(KumoError, match="outside its span"):
        tables.PAD_LOADS.bracket(0.4999)


def test_lookup_is_exact_on_the_grid_and_bilinear_between():
    rows = tables.Index("slew", (1.0, 2.0))
    columns = tables.Index("load", (10.0, 20.0, 40.0))
    table = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0]]
    assert tables.lookup(table, rows, columns, 2.0, 20.0) == 5.0
    # by hand: halfway in slew, a quarter of the way from 20 to 40 in load
    assert tables.lookup(table, rows, columns, 1.5, 25.0) == pytest.approx(
        0.75 * (2.0 + 5.0) / 2 + 0.25 * (4.0 + 9.0) / 2)


def test_a_point_off_the_grid_has_no_position():
    with pytest.raises(KumoError, match="not one of its points"):
        tables.PAD_LOADS.position(4.0)


# EXTRACTED NETLIST
@pytest.mark.parametrize("case, message", [
    ("wrong_name", "not ku_txoe_8"),
    ("wrong_ports", "has ports OE A PAD"),
    ("no_ends", "has no .ends"),
    ("two_subckts", "holds 2 .subckt lines"),
    ("truncated", "has ports A OE,"),
    ("empty", "holds 0 .subckt lines"),
])
def test_a_garbled_extracted_netlist_is_refused(case, message):
    with pytest.raises(KumoError, match=message):
        read_subckt(CHAR / "garbled" / f"{case}.spice", "ku_txoe_8", TXOE_PORTS)


def test_a_missing_extracted_netlist_names_make_extract(tmp_path):
    with pytest.raises(KumoError, match="run make extract first"):
        read_subckt(tmp_path / "ku_txoe_8.spice", "ku_txoe_8", TXOE_PORTS)


# SESSIONS THAT FAIL
def test_an_ngspice_error_stops_the_session(tmp_path):
    sizes = library_sizes()["ku_clamp_gg"]
    job = session.Job("ku_clamp_gg", sizes, TT, str(CHAR / "no_model" / "ku_clamp_gg.spice"), str(tmp_path))
    with pytest.raises(KumoError, match="ku_clamp_gg at tt_025C_1v80"):
        session.run(job)


def test_an_arc_that_never_crosses_stops_the_session(tmp_path):
    points = arc_points("ku_txoe_8", "combinational", 0.4, 5.0)
    job = session.Job("ku_txoe_8", library_sizes()["ku_txoe_8"], TT, str(CHAR / "floating" / "ku_txoe_8.spice"),
                      str(tmp_path), points)
    with pytest.raises(KumoError, match="delay_a.*failed"):
        session.run(job)


def test_echo_without_a_value_names_the_point_and_the_figure():
    points = arc_points("ku_txoe_8", "combinational", 0.4, 5.0)
    log = "kumo 0 delay_a\nkumo done\n"
    with pytest.raises(KumoError, match=r"point 0 \(A to PAD combinational, slew 0.4 ns, load 5 pF\): no delay_a"):
        session.parse(log, points)


def test_a_session_cut_short_is_refused():
    points = arc_points("ku_txoe_8", "combinational", 0.4, 5.0)
    with pytest.raises(KumoError, match="stopped before the last point"):
        session.parse("kumo 0 delay_a 1e-9\n", points)


def test_a_point_with_no_figure_is_refused():
    points = arc_points("ku_txoe_8", "three_state_disable", 0.05)
    with pytest.raises(KumoError, match="point 1 .* echoed no figure"):
        session.parse("kumo 0 delay_a 1e-10\nkumo 0 hold_a 1e-3\nkumo 0 rest_a 0.01\nkumo done\n", points)


def test_a_failed_characterisation_writes_no_liberty(tmp_path):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    shutil.copy(CHAR / "no_model" / "ku_clamp_gg.spice", netlists)
    out = tmp_path / "lib"
    result = kumo("lib", "--sizes", CHAR / "clamp_only.toml", "--extracted", netlists, "--lef", ROOT / "lef",
                  "--work", tmp_path / "work", "--out", out)
    assert result.returncode == 1
    assert "ku_clamp_gg at" in result.stderr
    assert not out.exists() or not any(out.iterdir())


# DISABLE ARCS
RELEASE = CHAR / "release"
# The two edges differ most at the slowest OE slew (about 17 % at tt), so there a swapped edge lies outside
# the window of the second method.
RELEASE_SLEW_NS = 1.5
GATE_TOLERANCE = 0.05


def release_points(edge):
    return tuple(p for p in arc_points("ku_txoe_8", "three_state_disable", RELEASE_SLEW_NS) if p.edge == edge)


def release_job(netlist, folder, points):
    return session.Job("ku_txoe_8", library_sizes()["ku_txoe_8"], TT, str(netlist), str(folder), points)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_release_just_past_the_share_is_timed_from_oe(tmp_path, edge):
    # The stand-in's conductance falls linearly with OE to 9.5 % of its on value, so its current crosses 10 %
    # where OE has (0.1 - 0.095) / 0.905 of VPWR left, (0.5 - 0.0055) of the ramp after OE's 50 % point.
    outcome = session.run(release_job(RELEASE / "lets_go.spice", tmp_path, release_points(edge)))
    ramp = RELEASE_SLEW_NS * decks.RAMP_PER_SLEW * 1e-9
    hand = (0.5 - (0.1 - 0.095) / 0.905) * ramp
    assert hand == pytest.approx(1.2362e-9, rel=1e-4)
    assert outcome.values[0]["delay_a"] == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("netlist", [RELEASE / "holds_on.spice", CHAR / "always_on" / "ku_txoe_8.spice"],
                         ids=["holds_10.5_percent", "ignores_oe"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_driver_that_never_lets_go_fails_with_the_point(tmp_path, netlist, edge):
    points = release_points(edge)
    with pytest.raises(KumoError, match=re.escape(points[0].label()) + ".*delay_a"):
        session.run(release_job(netlist, tmp_path, points))


def test_a_driver_that_takes_hold_again_fails_with_the_point(tmp_path):
    points = release_points("fall")
    with pytest.raises(KumoError, match=re.escape(points[0].label()) + ".*back at"):
        session.run(release_job(RELEASE / "takes_hold_again.spice", tmp_path, points))


@pytest.mark.parametrize("edge, hold, rest, message", [
    ("fall", 1e-3, 0.099, None),
    ("fall", 1e-3, 0.101, r"back at 10\.1%"),
    ("rise", -3e-3, 0.099, None),
    ("fall", -1e-3, 0.01, "not the current of a pad driven high"),
    ("rise", 3e-3, 0.01, "not the current of a pad driven low"),
    ("rise", 0.0, 0.01, "not the current of a pad driven low"),
])
def test_a_release_is_judged_by_its_start_and_its_end(edge, hold, rest, message):
    points = release_points(edge)
    values = [{"delay_a": 5e-10, "hold_a": hold, "rest_a": rest}]
    if message is None:
        session.settled(points, values, TT.vdd)
    else:
        with pytest.raises(KumoError, match=message):
            session.settled(points, values, TT.vdd)


@pytest.mark.parametrize("log, message", [
    ("kumo 0 delay_a\nkumo 0 hold_a 1e-3\nkumo 0 rest_a 0.01\nkumo done\n", "no delay_a was measured"),
    ("kumo 0 delay_a 6.9e-10\nkumo 0 hold_a 1e-3\nkumo 0 rest_a nan\nkumo done\n", "rest_a is nan"),
    ("kumo 0 delay_a 6.9e-10\nkumo 0 rest_a 0.01\nkumo done\n", "echoed no hold_a"),
    ("kumo 0 delay_a 6.9e-10\nkumo 0 hold_a 1e-3\nkumo 0 rest_a 0.01\n", "stopped before the last point"),
])
def test_a_garbled_release_is_refused(log, message):
    points = release_points("fall")
    with pytest.raises(KumoError, match=message):
        session.parse(log, points, [["delay_a", "hold_a", "rest_a"]])


# DISABLE ARCS, A SECOND METHOD
def on_net(node, net):
    """node is net itself or one of its NET__* pieces in the rc netlist."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def output_gates(netlist, model, rail):
    """Gate nodes of the output device's fingers: the devices of model between a piece of PAD and a piece of
    rail, found by their lines in the extracted netlist."""
    gates = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] != model:
            continue
        drain, gate, source = words[1:4]
        if (on_net(drain, "PAD") and on_net(source, rail)) or (on_net(source, "PAD") and on_net(drain, rail)):
            gates.append(gate)
    return gates


def bare_release_volts(folder, corner, device):
    """The gate voltage at which the bare device, with VPWR/2 across its channel, carries RELEASE_SHARE of its
    on current, from a DC sweep of its gate."""
    model, w, l, m = device
    pfet = "pfet" in model
    rail = "vpwr" if pfet else "0"
    deck = Path(folder) / "bare.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join([
        "bare output device at VDS = VPWR/2", "vvpwr vpwr 0 {vdd}", "vdrain drain 0 {vdd / 2}", "vgate gate 0 0",
        f"xbare drain gate {rail} {rail} {model} w={w} l={l} m={m}",
        ".control", f"dc vgate 0 {corner.vdd:g} {corner.vdd / 2000:g}", "let current = abs(i(vdrain))",
        # on with the gate at 0 for a pfet, at VPWR for an nfet
        f"let on = current[{'0' if pfet else 'length(current) - 1'}]", "let share = current / on",
        f"meas dc release_v find v(gate) when share={decks.RELEASE_SHARE:g}", ".endc", ".end"]) + "\n")
    return spice.run(deck, Path(folder) / "run", corner, figures=["release_v"])["release_v"]


def gate_crossing(folder, corner, netlist, edge, gates, volts, slew):
    """The latest time, from OE at 50 %, at which a finger's gate node reaches volts, with PAD held at VPWR/2 by
    a source and OE falling at slew."""
    vdd = corner.vdd
    high = edge == "fall"  # 1 to Z: the pull-up's gate rises
    ramp = slew * decks.RAMP_PER_SLEW
    lines = ["output gates of the driver while OE falls", "xdut a oe pad vpwr vgnd ku_txoe_8",
             "vvpwr vpwr 0 {vdd}", "vvgnd vgnd 0 0", f"va a 0 {vdd if high else 0:g}",
             f"voe oe 0 pulse({vdd:g} 0 0.5n {ramp:g}n {ramp:g}n 1 2)", "vpad pad 0 {vdd / 2}",
             ".control", "option klu", f"tran 2p {0.5 + ramp + 2:g}n 0 2p"]
    lines += [f"meas tran cross_{i} trig v(oe) val={vdd / 2:g} fall=1 targ v(xdut.{gate}) val={volts:g} "
              f"{'rise' if high else 'fall'}=1" for i, gate in enumerate(gates)]
    lines += [".endc", ".end"]
    deck = Path(folder) / "gates.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join(lines) + "\n")
    names = [f"cross_{i}" for i in range(len(gates))]
    found = spice.run(deck, Path(folder) / "run", corner, netlist, figures=names)
    return max(found[name] for name in names)


@pytest.fixture(scope="module")
def gate_crossings(tmp_path_factory):
    """{(slew, edge): ns} of the second method at tt and every OE slew of the table: 1 to Z (fall) by the
    output pfet, 0 to Z (rise) by the output nfet."""
    folder = tmp_path_factory.mktemp("gates")
    netlist = extracted("ku_txoe_8")
    devices = cdl_devices("ku_txoe_8", ("XMOUTP", "XMOUTN"))
    result = {}
    for edge, name, rail in (("fall", "XMOUTP", "VPWR"), ("rise", "XMOUTN", "VGND")):
        model, _, _, fingers = devices[name]
        gates = output_gates(netlist, model, rail)
        assert len(gates) == fingers, f"{name}: {len(gates)} fingers between PAD and {rail}, not {fingers}"
        volts = bare_release_volts(folder / name, TT, devices[name])
        print(f"\n{name}: {fingers} gate nodes, {volts:.4f} V at {decks.RELEASE_SHARE:.0%} of its on current")
        for slew in tables.ENABLE_SLEWS:
            crossing = gate_crossing(folder / f"{edge}_{slew:g}", TT, netlist, edge, gates, volts, slew)
            result[slew, edge] = crossing * 1e9
    return result


def disable_rows(corner, slew):
    """{edge: the row of the committed disable table at slew}."""
    library = read.parse((ROOT / "lib" / f"kumo__{corner.name}.lib").read_text())
    group = read.timing(library, "ku_txoe_8", "PAD", "OE", "three_state_disable")
    result = {}
    for edge in ("rise", "fall"):
        slews, _, rows = read.table(group.one(f"cell_{edge}"))
        result[edge] = rows[slews.index(slew)]
    return result


def test_disable_arcs_against_the_output_gates(gate_crossings):
    # Held at the slowest slew only: at 0.05 ns the two edges lie within 1 % of each other, where no window
    # could tell a swap. pytest -s prints every slew.
    for slew in tables.ENABLE_SLEWS:
        rows = disable_rows(TT, slew)
        print(f"slew {slew:g} ns: " + ", ".join(
            f"cell_{edge} {rows[edge][0] * 1e3:.1f} ps against the gate's {gate_crossings[slew, edge] * 1e3:.1f} ps "
            f"({rows[edge][0] / gate_crossings[slew, edge] - 1:+.1%})" for edge in ("rise", "fall")))
    rows = disable_rows(TT, RELEASE_SLEW_NS)
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        crossing = gate_crossings[RELEASE_SLEW_NS, edge]
        assert max(rows[edge]) == min(rows[edge]), f"cell_{edge} moves with the load: {rows[edge]}"
        assert rows[edge][0] == pytest.approx(crossing, rel=GATE_TOLERANCE)
        assert abs(rows[other][0] - crossing) > GATE_TOLERANCE * crossing, \
            f"cell_{other} lies within {GATE_TOLERANCE:.0%} of the {edge} edge's gate too, so a swap would pass"


# LIBERTY TABLES FROM POINTS
def _outcome(cell, points, values):
    return session.Outcome(cell, "tt_025C_1v80", points, values, len(points), 0.0)


def test_enable_and_disable_edges_land_in_their_own_tables():
    cell = "ku_txoe_8"
    setup = cell_setup(cell, library_sizes()[cell])
    points = [p for p in decks.points(setup) if p.kind in ("three_state_enable", "three_state_disable")]
    values = []
    for p in points:
        # rise edges 1 ns, fall edges 2 ns, disable 0.1 ns more; energies 1 to 4 fJ, each its own
        delay = (1e-9 if p.edge == "rise" else 2e-9) + (1e-10 if p.kind == "three_state_disable" else 0)
        energies = (1e-15, 2e-15) if p.edge == "rise" else (3e-15, 4e-15)
        values.append({"delay_a": delay, "slew_a": delay / 2, "energy_a": energies[0], "energy_b": energies[1]})
    data = liberty.Cell(cell, setup, 54.6788, _outcome(cell, points, values))
    enable = next(a for a in setup.arcs if a.kind == "three_state_enable")
    disable = next(a for a in setup.arcs if a.kind == "three_state_disable")
    assert data.table(enable, "cell_rise")[0][0] == pytest.approx(1.0)
    assert data.table(enable, "cell_fall")[0][0] == pytest.approx(2.0)
    assert data.table(enable, "rise_transition")[0][0] == pytest.approx(0.5)

    # 0 to Z is a rise and 1 to Z a fall, the same at every load
    assert data.table(disable, "cell_rise") == [[pytest.approx(1.1)] * len(disable.loads)] * len(disable.slews)
    assert data.table(disable, "cell_fall") == [[pytest.approx(2.1)] * len(disable.loads)] * len(disable.slews)

    # with A high, OE's rise drives PAD from Z to 1 and its fall takes PAD from 1 to Z, and with A low from Z
    # to 0 and from 0 to Z
    assert data.table(enable, "rise_power", "A")[0][0] == pytest.approx(1e-3)
    assert data.table(enable, "fall_power", "A")[0][0] == pytest.approx(2e-3)
    assert data.table(enable, "fall_power", "!A")[0][0] == pytest.approx(3e-3)
    assert data.table(enable, "rise_power", "!A")[0][0] == pytest.approx(4e-3)


def test_combinational_edges_follow_the_sense():
    cell = "ku_rxen_1"
    setup = cell_setup(cell, library_sizes()[cell])
    points = [p for p in decks.points(setup) if p.kind == "combinational"]
    values = [{"delay_a": 1e-9, "slew_a": 3e-9, "delay_b": 2e-9, "slew_b": 4e-9, "energy_a": 5e-13,
               "energy_b": 6e-13, "v_a": 1.8, "v_b": 0.0} for _ in points]
    data = liberty.Cell(cell, setup, 24.854, _outcome(cell, points, values))
    arc = setup.arcs[0]
    assert arc.sense == "positive_unate"
    assert data.table(arc, "cell_rise")[0][0] == pytest.approx(1.0)
    assert data.table(arc, "cell_fall")[0][0] == pytest.approx(2.0)
    assert data.table(arc, "rise_transition")[0][0] == pytest.approx(3.0)
    assert data.table(arc, "fall_power")[0][0] == pytest.approx(0.6)


def test_a_table_with_a_gap_is_refused():
    cell = "ku_rxen_1"
    setup = cell_setup(cell, library_sizes()[cell])
    points = [p for p in decks.points(setup) if p.kind == "combinational"][1:]
    values = [{"delay_a": 1e-9, "slew_a": 1e-9, "delay_b": 1e-9, "slew_b": 1e-9, "energy_a": 0.0,
               "energy_b": 0.0, "v_a": 1.8, "v_b": 0.0} for _ in points]
    data = liberty.Cell(cell, setup, 24.854, _outcome(cell, points, values))
    with pytest.raises(KumoError, match="has gaps"):
        data.table(setup.arcs[0], "cell_rise")


def test_an_unclosed_liberty_group_is_refused():
    with pytest.raises(KumoError, match="is not closed"):
        read.parse((CHAR / "unclosed.lib").read_text())


# VERILOG SPECIFY DELAYS
@pytest.fixture(scope="module")
def typical():
    return (ROOT / "lib" / "kumo__tt_025C_1v80.lib").read_text()


@pytest.mark.parametrize("cell, delays", [("ku_txoe_8", 6), ("ku_rxen_1", 4)])
def test_each_specify_delay_is_its_liberty_entry(typical, cell, delays):
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    assert verilog.check(text, read.parse(typical), cell) == delays


def test_a_specify_delay_whose_entry_is_missing_fails(typical):
    start = typical.index('related_pin : "OE";\n                timing_sense : "negative_unate";')
    group = typical.rindex("timing () {", 0, start)
    cut = typical[:group] + "timing () {\n" + typical[start:].replace("three_state_disable", "combinational", 1)
    text = (ROOT / "verilog" / "ku_txoe_8.v").read_text()
    with pytest.raises(KumoError, match="0 three_state_disable timing groups"):
        verilog.check(text, read.parse(cut), "ku_txoe_8")


def test_a_specify_delay_that_differs_from_its_entry_fails(typical):
    text = (ROOT / "verilog" / "ku_txoe_8.v").read_text()
    name, value, _ = verilog.specparams(text)[0]
    changed = text.replace(f"specparam {name} = {value:.4f};", f"specparam {name} = {value + 0.0002:.4f};")
    assert changed != text
    with pytest.raises(KumoError, match=f"specparam {name} = .* but its entry is"):
        verilog.check(changed, read.parse(typical), "ku_txoe_8")


def test_a_specify_delay_without_an_entry_fails(typical):
    text = (ROOT / "verilog" / "ku_txoe_8.v").read_text()
    changed = text.replace("(A => PAD) = (a_pad_rise, a_pad_fall);", "(A => PAD) = (a_pad_rise, a_pad_slow);")
    with pytest.raises(KumoError, match="uses a_pad_slow, which is no specparam"):
        verilog.check(changed, read.parse(typical), "ku_txoe_8")


def test_a_specify_delay_on_the_wrong_path_fails(typical):
    text = (ROOT / "verilog" / "ku_rxen_1.v").read_text()
    changed = text.replace("(EN => Y) = (en_y_rise, en_y_fall);", "(EN => Y) = (pad_y_rise, en_y_fall);")
    with pytest.raises(KumoError, match="the entry of PAD to Y"):
        verilog.check(changed, read.parse(typical), "ku_rxen_1")


# EXECUTORS
class InOrder:
    """Runs each job at once in this process, as a stand-in for a dask.distributed client."""

    class Done:
        def __init__(self, value):
            self.value = value

        def result(self):
            return self.value

    def __init__(self):
        self.submitted = []

    def submit(self, function, *args):
        self.submitted.append(args)
        return self.Done(function(*args))


def test_a_stand_in_executor_runs_the_same_jobs_with_the_same_results(tmp_path):
    sizes = library_sizes()["ku_clamp_gg"]
    netlist = extracted("ku_clamp_gg")

    def job_list(folder):
        return [session.Job("ku_clamp_gg", sizes, corner, netlist, str(tmp_path / folder / corner.name))
                for corner in (TT, FF)]

    stand_in = InOrder()
    by_stand_in = run(job_list("stand_in"), stand_in)
    with ProcessPoolExecutor(max_workers=2) as pool:
        by_pool = run(job_list("pool"), pool)
    assert [args[0].corner.name for args in stand_in.submitted] == ["tt_025C_1v80", "ff_100C_1v95"]
    assert [o.corner for o in by_stand_in] == [o.corner for o in by_pool] == ["tt_025C_1v80", "ff_100C_1v95"]
    assert [o.values for o in by_stand_in] == [o.values for o in by_pool]


@pytest.mark.parametrize("text, message", [("two", "not a whole number"), ("0", "must be at least 1")])
def test_kumo_jobs_must_be_a_count(monkeypatch, text, message):
    monkeypatch.setenv("KUMO_JOBS", text)
    with pytest.raises(KumoError, match=message):
        workers()


def test_kumo_jobs_sets_the_pool(monkeypatch):
    monkeypatch.setenv("KUMO_JOBS", "3")
    assert workers() == 3
    monkeypatch.delenv("KUMO_JOBS")
    assert workers() == len(os.sched_getaffinity(0))


# PAD CAPACITANCE
@pytest.mark.parametrize("first, second", [(12e-15, 13e-15), (13e-15, 12e-15)])
def test_pad_capacitance_is_the_larger_of_its_two_states(first, second):
    cell = "ku_txoe_8"
    setup = cell_setup(cell, library_sizes()[cell])
    points = [p for p in decks.points(setup) if p.kind == "capacitance" and p.pin == "PAD"]
    assert [p.state for p in points] == [{"A": 0, "OE": 0}, {"A": 1, "OE": 0}]
    values = [{"c_rise": first, "c_fall": first + 1e-16}, {"c_rise": second, "c_fall": second + 1e-16}]
    data = liberty.Cell(cell, setup, 54.6788, _outcome(cell, points, values))
    larger = max(first, second)
    assert data.capacitance["PAD"] == (pytest.approx(larger * 1e12), pytest.approx((larger + 1e-16) * 1e12))


def test_pad_capacitance_with_the_driver_off_against_small_signal(tmp_path):
    # signoff compares no output's capacitance, so the ramp's charge over swing in Liberty is held to the
    # larger small-signal capacitance at VPWR/2 of the two A states within 20 %, which catches a factor of 2 or
    # a driver left on
    small_signal = []
    for a_level in (0.0, TT.vdd):
        found = spice.run(CHAR / "txoe_pad_ac.sp", tmp_path / f"a_{a_level:g}", TT, extracted("ku_txoe_8"),
                          {"a_level": a_level}, figures=["pad_capacitance_ac_fF"])
        small_signal.append(found["pad_capacitance_ac_ff"])
    print(f"\nPAD small-signal capacitance with A low and high: {small_signal[0]:.4f} and {small_signal[1]:.4f} fF")
    pin = read.parse((ROOT / "lib" / "kumo__tt_025C_1v80.lib").read_text()).one("cell", "ku_txoe_8").one("pin", "PAD")
    ramp = float(pin.attributes["capacitance"]) * 1e3
    assert min(small_signal) > 0
    assert ramp == pytest.approx(max(small_signal), rel=0.20)


# THE CLAMP, WHICH SIGNOFF DOES NOT SIMULATE AGAINST LIBERTY
def _clamp_liberty(corner):
    return read.parse((ROOT / "lib" / f"kumo__{corner.name}.lib").read_text()).one("cell", "ku_clamp_gg")


def test_clamp_capacitance_against_small_signal(tmp_path):
    found = spice.run(CASES / "clamp_bench" / "clamp_ac.sp", tmp_path, TT, extracted("ku_clamp_gg"),
                      figures=["pad_capacitance_ac_fF"])
    ramp = float(_clamp_liberty(TT).one("pin", "PAD").attributes["capacitance"]) * 1e3
    assert ramp == pytest.approx(found["pad_capacitance_ac_ff"], rel=0.20)


@pytest.mark.parametrize("corner", [TT, FF], ids=lambda c: c.name)
def test_clamp_leakage_against_the_ground_side(tmp_path, corner):
    # Liberty's figure is the power that VPWR delivers with PAD floating; the same current leaves by VGND
    found = spice.run(CHAR / "clamp_floating_leakage.sp", tmp_path, corner, extracted("ku_clamp_gg"),
                      figures=["clamp_ground_leakage_nW"])
    liberty_nw = float(_clamp_liberty(corner).attributes["cell_leakage_power"])
    assert found["clamp_ground_leakage_nw"] > 0
    assert liberty_nw == pytest.approx(found["clamp_ground_leakage_nw"], rel=0.10)


def test_a_pin_that_takes_no_charge_is_refused():
    cell = "ku_clamp_gg"
    setup = cell_setup(cell, library_sizes()[cell])
    points = [p for p in decks.points(setup) if p.kind == "capacitance"]
    for falling in (6e-15, -1e-18):
        values = [{"c_rise": 6e-15, "c_fall": falling}]
        if falling > 0:
            liberty.Cell(cell, setup, 24.854, _outcome(cell, points, values))
        else:
            with pytest.raises(KumoError, match="both must be above zero"):
                liberty.Cell(cell, setup, 24.854, _outcome(cell, points, values))


# OUTPUTS THAT HAVE NOT SETTLED
@pytest.mark.parametrize("end_a, end_b, fails", [
    (1.8 - 0.089, 0.089, False),
    (1.8 - 0.091, 0.0, True),
    (1.8, 0.091, True),
])
def test_an_output_short_of_its_rail_is_refused(end_a, end_b, fails):
    # 5 % of 1.8 V is 90 mV; the rising edge ends high and the falling edge low, each checked on its own
    points = arc_points("ku_rxen_1", "combinational", 0.05, 0.2)[:1]
    values = [{"v_a": end_a, "v_b": end_b}]
    if fails:
        with pytest.raises(KumoError, match="ends its window at"):
            session.settled(points, values, 1.8)
    else:
        session.settled(points, values, 1.8)


@pytest.mark.parametrize("window", ["v_a", "v_b"])
@pytest.mark.parametrize("edge, end, fails", [("rise", 1.6, True), ("rise", 1.75, False),
                                              ("fall", 0.2, True), ("fall", 0.05, False)])
def test_an_enabled_output_must_reach_the_rail_of_its_edge_and_stay(window, edge, end, fails):
    # v_a ends the enable's window, and v_b the window of the disable that follows, where PAD floats
    points = [p for p in arc_points("ku_txoe_8", "three_state_enable", 0.05, 20.0) if p.edge == edge]
    rail = 1.8 if edge == "rise" else 0.0
    values = [{"v_a": rail, "v_b": rail, window: end}]
    if fails:
        with pytest.raises(KumoError, match="ends its window at"):
            session.settled(points, values, 1.8)
    else:
        session.settled(points, values, 1.8)


def test_a_point_that_lacks_one_of_its_figures_is_refused():
    points = arc_points("ku_txoe_8", "three_state_disable", 0.05)[:1]
    log = "kumo 0 delay_a 2e-10\nkumo 0 rest_a 0.01\nkumo done\n"
    session.parse(log, points)
    with pytest.raises(KumoError, match="point 0 .* echoed no hold_a"):
        session.parse(log, points, [["delay_a", "hold_a", "rest_a"]])


# INTERNAL ENERGY
# At pad loads the output stage's short circuit is small, so the internal energy of an edge hardly moves with
# the load. A leakage read from one sample at a window's end once made it jump ninefold between 10 and 15 pF.
EVEN_LOAD_PF = 5.0
EVEN_SPREAD = 1.10


# The ku_txoe_8 of the load-range loop, its predriver at two fingers and L = 0.18 um, misses at ff_100C_1v95 with
# slow inputs: rise_power 0.2154 against 0.1923 pJ and fall_power 0.3183 against 0.2546 pJ between 5 and 20 pF
# at 1.5 ns. The tables rise smoothly towards the light loads, so the short circuit has grown, and it stands as a
# listed miss.
ENERGY_MISSES = {("ff_100C_1v95", "rise_power"), ("ff_100C_1v95", "fall_power")}


@pytest.mark.parametrize("corner, figure", [
    pytest.param(corner, figure, marks=pytest.mark.xfail(
        strict=True, reason="listed miss kumo-char:energy_spread of signoff/pending"))
    if (corner, figure) in ENERGY_MISSES else (corner, figure)
    for corner in sorted(spice.corners()) for figure in ("rise_power", "fall_power")])
def test_driver_energy_is_even_over_the_pad_loads(corner, figure):
    library = read.parse((ROOT / "lib" / f"kumo__{corner}.lib").read_text())
    groups = [group for group in library.one("cell", "ku_txoe_8").one("pin", "PAD").find("internal_power")
              if group.attributes.get("related_pin") == "A"]
    slews, loads, rows = read.table(groups[0].one(figure))
    for slew, row in zip(slews, rows):
        heavy = [value for load, value in zip(loads, row) if load >= EVEN_LOAD_PF]
        assert min(heavy) > 0 and max(heavy) / min(heavy) <= EVEN_SPREAD, f"slew {slew:g} ns: {heavy}"


# ENERGY OF OE, A SECOND SIMULATION
# txoe_oe_energy.sp takes PAD from 0 by an initial condition instead of the switch, and windows of its own
ENERGY_TOLERANCE = 0.05
OE_SLEW_NS, OE_LOAD_PF = 0.4, 5.0
OE_WINDOWS_NS = {"A&OE": 50.0 - 0.5, "A&!OE": 60.0 - 50.0}  # the deck's enable and disable windows


def oe_power_entries(corner):
    """{(when, figure): fJ} of PAD's internal_power from OE at OE_SLEW_NS and OE_LOAD_PF."""
    library = read.parse((ROOT / "lib" / f"kumo__{corner.name}.lib").read_text())
    groups = [group for group in library.one("cell", "ku_txoe_8").one("pin", "PAD").find("internal_power")
              if group.attributes.get("related_pin") == "OE"]
    assert sorted(group.attributes.get("when") for group in groups) == ["!A", "A"]
    result = {}
    for group in groups:
        for figure in ("rise_power", "fall_power"):
            slews, loads, rows = read.table(group.one(figure))
            result[group.attributes["when"], figure] = rows[slews.index(OE_SLEW_NS)][loads.index(OE_LOAD_PF)] * 1e3
    return result


def test_oe_energy_against_a_separate_transient(tmp_path):
    found = spice.run(CHAR / "txoe_oe_energy.sp", tmp_path, TT, extracted("ku_txoe_8"),
                      figures=["enable_fJ", "disable_fJ", "pad_off"])
    enable, disable = found["enable_fj"], found["disable_fj"]
    entries = oe_power_entries(TT)
    print(f"\nseparate transient: enable {enable:.2f} fJ, disable {disable:.2f} fJ; entries: "
          + ", ".join(f"{figure} when {when} {value:.2f} fJ" for (when, figure), value in sorted(entries.items())))
    assert found["pad_off"] > (1 - session.SETTLED_SHARE) * TT.vdd

    # the separate deck subtracts no leakage, which over its windows is below 0.1 % of either figure
    cell = read.parse((ROOT / "lib" / f"kumo__{TT.name}.lib").read_text()).one("cell", "ku_txoe_8")
    leakage_nw = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.find("leakage_power")}
    for when, window in OE_WINDOWS_NS.items():
        assert leakage_nw[when] * window * 1e-3 < 1e-3 * min(enable, disable)

    # Z to 1 is a rise and 1 to Z a fall, in the group when A
    assert entries["A", "rise_power"] == pytest.approx(enable, rel=ENERGY_TOLERANCE)
    assert entries["A", "fall_power"] == pytest.approx(disable, rel=ENERGY_TOLERANCE)
    for swapped, figure in ((("A", "fall_power"), enable), (("A", "rise_power"), disable),
                            (("!A", "rise_power"), disable)):
        assert abs(entries[swapped] - figure) > ENERGY_TOLERANCE * figure, f"{swapped} would pass too"


# LEAKAGE WITH THE OUTPUT OFF
SS = spice.corners()["ss_n40C_1v60"]


@pytest.mark.parametrize("state, released", [({"A": 1, "OE": 0}, ("PAD",)), ({"A": 0, "OE": 1}, ())])
def test_the_disabled_pad_is_released(state, released):
    assert cell_setup("ku_txoe_8", library_sizes()["ku_txoe_8"]).released(state) == released


def test_a_receiver_releases_nothing():
    assert cell_setup("ku_rxen_1", library_sizes()["ku_rxen_1"]).released({"PAD": 0, "EN": 0}) == ()


def test_a_three_state_function_of_no_input_is_refused():
    setup = cell_setup("ku_txoe_8", library_sizes()["ku_txoe_8"])
    garbled = dataclasses.replace(setup, outputs={"PAD": {"function": "A", "three_state": "!EN"}})
    with pytest.raises(KumoError, match="three_state '!EN' of PAD is no input"):
        garbled.released({"A": 0, "OE": 0})


@pytest.mark.parametrize("low, high", [(2e-12, 3e-12), (3e-12, 2e-12)], ids=["high larger", "low larger"])
def test_a_held_state_takes_the_larger_of_its_two_levels(low, high):
    setup = cell_setup("ku_txoe_8", library_sizes()["ku_txoe_8"])
    point = decks.Point("leakage", state={"A": 1, "OE": 0})
    outcome = session.Outcome("ku_txoe_8", TT.name, [point], [{"leak_pad_low": low, "leak_pad_high": high}], 0, 0.0)
    data = liberty.Cell("ku_txoe_8", setup, 1.0, outcome)
    assert data.leakage == [({"A": 1, "OE": 0}, 3e-12)]


def disabled_driver_states(folder, corner):
    """The worse of the held PAD levels in each OE-low leakage state of ku_txoe_8 at corner, in A."""
    setup = cell_setup("ku_txoe_8", library_sizes()["ku_txoe_8"])
    points = tuple(p for p in decks.points(setup) if p.kind == "leakage")
    job = session.Job("ku_txoe_8", library_sizes()["ku_txoe_8"], corner, extracted("ku_txoe_8"),
                      str(folder / "char"), points)
    outcome = session.run(job)
    assert "stepping failed" not in (folder / "char" / "ngspice.log").read_text()
    return [max(values["leak_pad_low"], values["leak_pad_high"]) for point, values in zip(points, outcome.values)
            if point.state["OE"] == 0]


# At ss_n40C_1v60 the ku_txoe_8 of the load-range loop reads 1.222 pA held against the bench's 1.206 pA, 1.3 %
# apart. The step of 2^-46 A in which an operating point resolves the supply current is 1.2 % of the figure, and
# this case keeps its 1 % as a listed miss.
@pytest.mark.parametrize("corner", [FF, pytest.param(SS, marks=pytest.mark.xfail(
    strict=True, reason="listed miss kumo-char:disabled_ss of signoff/pending"))], ids=lambda corner: corner.name)
def test_the_disabled_driver_matches_its_sleep_bench(tmp_path, corner):
    # The old failing cases: with PAD floating, ku_txoe_8 at A = 1, OE = 0 fell back at ss to ngspice's
    # transient operating point and read 864 nA; held through the switch at the default abstol, it read
    # 0.0732 pA against the bench's 0.721 pA. Held at 0 and VPWR, the worse of the two OE-low states must
    # give the sleep bench's worst figure, as both count every source's power over VPWR.
    held = disabled_driver_states(tmp_path, corner)
    bench = measure("sleep", "ku_txoe_8", corner, tmp_path / "bench")["sleep_leakage_pA"]
    assert len(held) == 2 and max(held) * 1e12 == pytest.approx(bench, rel=0.01)


# An operating point resolves the supply current of the extracted ku_txoe_4 only in whole steps of 2^-46 A
# (0.0142 pA) at tt_025C_1v80: with A and OE low its session gives 0.8953 pA and the sleep bench 0.9096 pA,
# 63 and 64 steps. The floor is two steps; the old figures below it missed by 0.12 pA and more.
DISABLED_FLOOR_PA = 0.03
DISABLED_TOLERANCE = 0.01
DISABLED_STATES = {"!A&!OE": ("state_a0_pad0_pA", "state_a0_padvpwr_pA"),
                   "A&!OE": ("state_avpwr_pad0_pA", "state_avpwr_padvpwr_pA")}


def liberty_leakage_pa(lib, cell, vdd):
    """{when: pA} of a cell's leakage_power groups in a Liberty file, whose power is in nW."""
    library = read.parse(Path(lib).read_text())
    unit = library.attributes.get("leakage_power_unit", "").strip('"')
    assert unit == "1nW", f"{lib}: leakage_power_unit {unit!r}"
    return {group.attributes["when"].strip('"'): float(group.attributes["value"]) * 1e-9 / vdd * 1e12
            for group in library.one("cell", cell).find("leakage_power")}


def disabled_states_against_the_bench(lib, cell, corner, folder):
    """[(when, Liberty pA, bench pA)] of the OE-low states, the bench's figure the worse of its two PAD levels."""
    found = liberty_leakage_pa(lib, cell, corner.vdd)
    bench = measure("sleep", cell, corner, folder)
    return [(when, found[when], max(bench[name] for name in names)) for when, names in DISABLED_STATES.items()]


def within_the_bench(liberty_pa, bench_pa):
    return abs(liberty_pa - bench_pa) <= max(DISABLED_TOLERANCE * bench_pa, DISABLED_FLOOR_PA)


@pytest.mark.parametrize("corner", [TT, SS, FF], ids=lambda corner: corner.name)
@pytest.mark.parametrize("cell", ["ku_txoe_4", "ku_txoe_8", "ku_txoe_16"])
def test_the_committed_liberty_holds_each_disabled_state_to_the_sleep_bench(tmp_path, cell, corner):
    # On lib/ at commit 7dd93e1, held through the switch at the default abstol, this failed for ku_txoe_8 at
    # ss_n40C_1v60 (0.0699 and 0.0732 pA against 0.721 and 0.719) and for ku_txoe_4 at ss and tt.
    for when, liberty_pa, bench_pa in disabled_states_against_the_bench(
            ROOT / "lib" / f"kumo__{corner.name}.lib", cell, corner, tmp_path):
        assert within_the_bench(liberty_pa, bench_pa), f"{cell} {when}: {liberty_pa:.4g} pA, bench {bench_pa:.4g} pA"


@pytest.mark.parametrize("liberty_pa, bench_pa, inside", [
    (10.09, 10.0, True), (10.11, 10.0, False), (9.91, 10.0, True), (9.89, 10.0, False),
    (0.1299, 0.1, True), (0.1301, 0.1, False), (0.0701, 0.1, True), (0.0699, 0.1, False),
], ids=["1 % above", "past 1 % above", "1 % below", "past 1 % below",
        "floor above", "past the floor above", "floor below", "past the floor below"])
def test_the_disabled_state_tolerance_at_its_edges(liberty_pa, bench_pa, inside):
    assert within_the_bench(liberty_pa, bench_pa) == inside


def test_a_liberty_in_other_power_units_is_refused(tmp_path):
    lib = tmp_path / "other.lib"
    lib.write_text((ROOT / "lib" / "kumo__tt_025C_1v80.lib").read_text().replace('leakage_power_unit : "1nW"',
                                                                                 'leakage_power_unit : "1pW"'))
    with pytest.raises(AssertionError, match="1pW"):
        liberty_leakage_pa(lib, "ku_txoe_8", TT.vdd)


def test_a_liberty_without_a_disabled_state_fails(tmp_path):
    lib = tmp_path / "short.lib"
    lib.write_text((ROOT / "lib" / "kumo__tt_025C_1v80.lib").read_text().replace('when : "A&!OE"', 'when : "A&OE&A"'))
    with pytest.raises(KeyError, match="A&!OE"):
        disabled_states_against_the_bench(lib, "ku_txoe_8", TT, tmp_path)


def test_the_disabled_driver_at_ss_converges(tmp_path):
    held = disabled_driver_states(tmp_path, SS)
    assert len(held) == 2 and all(0 < value < 1e-9 for value in held)


def test_an_operating_point_found_only_by_the_transient_fallback_is_refused():
    log = "kumo 0 leak_a 8.6e-07\nkumo done\nWarning: source stepping failed\nNote: Transient op started\n"
    assert session.ERROR.search(log.splitlines()[2])
