import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT, cdl_devices
from kumo import sizes as sizes_file
from kumo import spec, spice
from kumo.char import read, seed
from kumo.errors import KumoError

SPEC_CASES = CASES / "spec"
EXTRACTED = ROOT / "build" / "extracted"
CORNERS = spice.corners(ROOT / spice.LIMITS)
TT, SS, FF = (CORNERS[name] for name in ("tt_025C_1v80", "ss_n40C_1v60", "ff_100C_1v95"))

# The bench and the Liberty sessions time the same point on the same netlist with different decks.
LIBERTY_TOLERANCE = 0.02
# The bare devices carry the drain junctions that the extraction gives the cell, and lack only its stacked
# predriver paths, about 2 % of the state's figure. 5 % still catches a factor of 2 or the other PAD state.
SLEEP_TOLERANCE = 0.05
BISECTIONS = 16  # PAD resolution of VPWR / 2^16


def library_sizes():
    return sizes_file.load(ROOT / "sizes.toml")


def device(cell):
    return spec.dut(cell, library_sizes()[cell])


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise KumoError(f"{path}: no such netlist; run make extract first")
    return path


def measure(kind, cell, corner, folder, netlist=None, temp=None):
    header = Path(folder) / "header.spice"
    Path(folder).mkdir(parents=True, exist_ok=True)
    header.write_text(spec.header(corner, temp))
    return spec.measure(kind, device(cell), header, netlist or extracted(cell), folder)


def driver_echo(currents):
    """Echoed figures of the driver's sleep deck, from {state number: {source: (V, I)}}."""
    echoed = {}
    for number, sources in currents.items():
        for source, (volts, amps) in sources.items():
            echoed[f"v_{number}_{source}"] = volts
            echoed[f"i_{number}_{source}"] = amps
    return echoed


# WORST STATE
@pytest.mark.parametrize("order", [("A=0 PAD=0", "A=0 PAD=VPWR"), ("A=0 PAD=VPWR", "A=0 PAD=0")])
@pytest.mark.parametrize("largest", ["A=0 PAD=0", "A=0 PAD=VPWR"])
def test_worst_state_is_the_largest_in_either_order(order, largest):
    figures = {name: (3.0 if name == largest else 2.0) for name in order}
    figures.update({"A=VPWR PAD=0": 1.0, "A=VPWR PAD=VPWR": 0.5})
    assert spec.worst_state(figures, spec.sleep_states(device("ku_txoe_8"))) == (largest, 3.0)


def test_worst_state_refuses_a_missing_state():
    figures = {"A=0 PAD=0": 1.0, "A=0 PAD=VPWR": 2.0, "A=VPWR PAD=0": 3.0}
    with pytest.raises(KumoError, match="no figure for the state A=VPWR PAD=VPWR"):
        spec.worst_state(figures, spec.sleep_states(device("ku_txoe_8")))


def test_a_state_that_was_not_simulated_is_refused():
    states = spec.sleep_states(device("ku_txoe_8"))
    echoed = driver_echo({number: {"vvpwr": (1.8, -1e-12)} for number in range(len(states) - 1)})
    with pytest.raises(KumoError, match="state A=VPWR PAD=VPWR was not simulated"):
        spec.state_powers(device("ku_txoe_8"), echoed)


def test_the_pull_up_leakage_into_the_pad_counts_once():
    """PAD at 0: 700 pA leave VPWR and return into the pad's source. The signed sum of the two currents is
    zero, and the sum of their magnitudes is 1400 pA; the power over VPWR is 700 pA."""
    states = {number: {"vvpwr": (1.8, -1e-15), "v_oe": (0.0, 0.0), "v_a": (0.0, 0.0), "v_pad": (0.0, -1e-15)}
              for number in range(4)}
    states[0] = {"vvpwr": (1.8, -700e-12), "v_oe": (0.0, 0.0), "v_a": (0.0, 0.0), "v_pad": (0.0, 700e-12)}
    powers = spec.state_powers(device("ku_txoe_8"), driver_echo(states))
    assert powers["A=0 PAD=0"] == pytest.approx(700.0)


def test_a_source_that_takes_power_back_lowers_the_figure():
    """PAD at VPWR, 100 pA from VPWR to the pad's source and 300 pA from the pad's source to VGND: the sources
    deliver 1.8 V x 300 pA in all, 300 pA over VPWR."""
    states = {number: {"vvpwr": (1.8, -1e-15), "v_pad": (0.0, 0.0)} for number in range(4)}
    states[1] = {"vvpwr": (1.8, -100e-12), "v_pad": (1.8, -200e-12)}
    powers = spec.state_powers(device("ku_txoe_8"), driver_echo(states))
    assert powers["A=0 PAD=VPWR"] == pytest.approx(300.0)


def test_a_sleep_figure_of_zero_is_refused():
    states = {number: {"vvpwr": (1.8, 0.0), "v_pad": (0.0, 0.0)} for number in range(4)}
    with pytest.raises(KumoError, match="nothing was measured"):
        spec.sleep_figures(device("ku_txoe_8"), driver_echo(states))


# DELAY FIGURES
def delay_echo(v_rise=1.6, v_fall=0.0, rise=6e-9, fall=2.5e-9):
    return {"vpwr": 1.6, "delay_rise": rise, "delay_fall": fall, "v_rise": v_rise, "v_fall": v_fall,
            "e_rise": 6e-14, "e_fall": 8e-14}


@pytest.mark.parametrize("rise, fall, worse", [(6e-9, 2.5e-9, 6.0), (2.5e-9, 6e-9, 6.0)])
def test_the_delay_figure_is_the_worse_edge_in_either_order(rise, fall, worse):
    figures = spec.delay_figures(device("ku_txoe_8"), delay_echo(rise=rise, fall=fall))
    assert figures["delay_ns"] == pytest.approx(worse)
    assert (figures["rise_ns"], figures["fall_ns"]) == pytest.approx((rise * 1e9, fall * 1e9))


@pytest.mark.parametrize("v_rise, v_fall, fails", [
    (1.6 * 0.951, 0.0, False),
    (1.6 * 0.949, 0.0, True),
    (1.6, 1.6 * 0.049, False),
    (1.6, 1.6 * 0.051, True),
])
def test_an_output_short_of_its_rail_is_refused(v_rise, v_fall, fails):
    if fails:
        with pytest.raises(KumoError, match="more than 5% of the swing"):
            spec.delay_figures(device("ku_txoe_8"), delay_echo(v_rise, v_fall))
    else:
        spec.delay_figures(device("ku_txoe_8"), delay_echo(v_rise, v_fall))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_an_energy_below_zero_is_refused(edge):
    echo = delay_echo()
    echo[f"e_{edge}"] = 0.0
    assert spec.delay_figures(device("ku_txoe_8"), echo)[f"energy_{edge}_pJ"] == 0.0
    echo[f"e_{edge}"] = -1e-18
    with pytest.raises(KumoError, match=f"the {edge} energy is -1e-06 pJ, below zero"):
        spec.delay_figures(device("ku_txoe_8"), echo)


def test_a_delay_that_is_not_positive_is_refused():
    with pytest.raises(KumoError, match="the fall delay is -1 ns"):
        spec.delay_figures(device("ku_txoe_8"), delay_echo(fall=-1e-9))


# INPUT LEVELS
def curve(vpwr=1.6, points=1601, centre=0.72, gain=40.0):
    """A logistic transfer curve whose slope at its centre is gain / 4."""
    pad = [vpwr * i / (points - 1) for i in range(points)]
    y = [vpwr / (1 + math.exp(-gain / vpwr * (p - centre))) for p in pad]
    return pad, y


def test_input_levels_lie_around_the_switching_point():
    pad, y = curve()
    vil, vih, switch = spec.input_levels(pad, y, 1.6)
    assert vil < switch < vih
    assert switch == pytest.approx(0.72, abs=1e-3)
    assert (switch - vil) == pytest.approx(vih - switch, rel=1e-2)


def test_a_curve_that_never_crosses_half_is_refused():
    pad, y = curve(centre=2.0)
    with pytest.raises(KumoError, match="never crosses VPWR/2"):
        spec.input_levels(pad, y, 1.6)


def test_a_curve_whose_slope_stays_below_one_is_refused():
    pad = [0.001 * i for i in range(1601)]
    y = [0.9 * p for p in pad]
    with pytest.raises(KumoError, match="does not pass 1 below"):
        spec.input_levels(pad, y, 1.6)


@pytest.mark.parametrize("case, message", [
    ("no_y.dat", "lacks v\\(pad\\) or v\\(y\\)"),
    ("short_row.dat", "not a table of numbers"),
    ("garbled.dat", "not a table of numbers"),
    ("nan.dat", "not finite"),
    ("falling_pad.dat", "PAD does not rise"),
    ("one_point.dat", "fewer than two points"),
    ("missing.dat", "no such file"),
])
def test_a_garbled_curve_is_refused(case, message):
    with pytest.raises(KumoError, match=message):
        spec.read_vtc(SPEC_CASES / "vtc" / case)


# NETLISTS AND RUNS THAT FAIL
@pytest.mark.parametrize("case, message", [
    ("wrong_name", "not ku_txoe_8"),
    ("wrong_ports", "has ports OE A PAD"),
    ("no_ends", "has no .ends"),
    ("empty", "holds 0 .subckt lines"),
])
def test_a_garbled_netlist_is_refused(tmp_path, case, message):
    with pytest.raises(KumoError, match=message):
        measure("delay", "ku_txoe_8", SS, tmp_path, CASES / "char" / "garbled" / f"{case}.spice")
    assert not (tmp_path / "deck.sp").exists()


def test_a_missing_netlist_names_make_extract(tmp_path):
    with pytest.raises(KumoError, match="run make extract first"):
        measure("sleep", "ku_txoe_8", SS, tmp_path, tmp_path / "ku_txoe_8.spice")


def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    with pytest.raises(KumoError, match=r"sleep bench of ku_rxen_1 \(log .*\): .*nokit"):
        measure("sleep", "ku_rxen_1", TT, tmp_path, SPEC_CASES / "no_model" / "ku_rxen_1.spice")


def test_an_output_that_never_moves_fails_its_measure(tmp_path):
    with pytest.raises(KumoError, match="delay bench of ku_txoe_8 .*failed"):
        measure("delay", "ku_txoe_8", TT, tmp_path, CASES / "char" / "floating" / "ku_txoe_8.spice")


@pytest.mark.parametrize("log, message", [
    ("kumo delay_rise\nkumo done\n", "bench: no delay_rise was measured"),
    ("kumo delay_rise failed\nkumo done\n", "printed 'failed'"),
    ("kumo delay_rise nan\nkumo done\n", "delay_rise is nan"),
    ("kumo delay_rise 1e-9\n", "stopped before the end of the deck"),
])
def test_a_garbled_echo_is_refused(log, message):
    with pytest.raises(KumoError, match=message):
        spec.echoes(log, "bench")


def test_the_vtc_bench_takes_only_a_receiver(tmp_path):
    with pytest.raises(KumoError, match="vtc bench takes a receiver"):
        measure("vtc", "ku_txoe_8", TT, tmp_path)


def test_a_cell_whose_ports_differ_from_the_decks_nets_is_held_to_its_own(tmp_path):
    """The deck's nets of a cell of another port order are checked against the cell's own ports."""
    own = spec.Dut("ku_txoe_8", "driver", ("A", "OE", "PAD", "VPWR", "VGND"), "OE",
                   ports=("OE", "A", "PAD", "VPWR", "VGND"))
    header = tmp_path / "header.spice"
    header.write_text(spec.header(TT))
    with pytest.raises(KumoError, match="has ports A OE PAD VPWR VGND, not OE A PAD VPWR VGND"):
        spec.simulate("sleep", own, header, extracted("ku_txoe_8"), tmp_path)


def test_a_cell_that_is_no_driver_or_receiver_is_refused():
    with pytest.raises(KumoError, match="take ku_txoe_N and ku_rxen_N"):
        spec.dut("ku_clamp_gg", library_sizes()["ku_clamp_gg"])


# COMMAND BENCH
def command(kind, cell, env):
    return subprocess.run([sys.executable, "-m", "kumo", kind, cell], cwd=ROOT, capture_output=True, text=True,
                          env=env)


def signoff_env(folder, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spec.header(TT))
    clean = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    return {**clean, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder)}


def test_the_command_bench_prints_its_figure(tmp_path):
    result = command("sleep", "ku_rxen_1", signoff_env(tmp_path, extracted("ku_rxen_1")))
    assert result.returncode == 0, result.stderr
    assert re.search(r"^sleep_leakage_pA = \d", result.stdout, re.MULTILINE)
    assert (tmp_path / "deck.sp").is_file()


def test_a_command_bench_whose_run_fails_prints_no_figure(tmp_path):
    result = command("sleep", "ku_rxen_1", signoff_env(tmp_path, SPEC_CASES / "no_model" / "ku_rxen_1.spice"))
    assert result.returncode != 0
    assert result.stderr.startswith("kumo: sleep bench of ku_rxen_1")
    assert "sleep_leakage_pA" not in result.stdout


def test_a_command_bench_outside_signoff_is_refused(tmp_path):
    env = {k: v for k, v in signoff_env(tmp_path, extracted("ku_rxen_1")).items() if k != "SIGNOFF_HEADER"}
    result = command("sleep", "ku_rxen_1", env)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER not set" in result.stderr
    assert result.stdout == ""


# SECOND METHODS
@pytest.mark.parametrize("corner", [TT, SS, FF], ids=lambda corner: corner.name)
def test_delays_against_the_committed_liberty(tmp_path, corner):
    """Each edge of each bench against the seed table's entry of lib/ at the same slew and load."""
    table = seed.from_liberty(ROOT / "lib" / f"kumo__{corner.name}.lib")
    driver = measure("delay", "ku_txoe_8", corner, tmp_path / "driver")
    receiver = measure("delay", "ku_rxen_1", corner, tmp_path / "receiver")
    pairs = ((driver["rise_ns"], table[0]), (driver["fall_ns"], table[1]),
             (receiver["rise_ns"], table[2]), (receiver["fall_ns"], table[3]))
    for bench, liberty in pairs:
        assert bench == pytest.approx(liberty, rel=LIBERTY_TOLERANCE)
    assert driver["delay_ns"] == max(driver["rise_ns"], driver["fall_ns"])


def test_the_sweep_times_each_load_as_the_liberty_does(tmp_path):
    """The sizing loop's deck of several loads in one session against the single deck at each load, and both
    against the committed Liberty at the least and the largest load of the index, at ss and -40 C."""
    cell = "ku_rxen_1"
    sizes = library_sizes()[cell]
    loads = spec.judged_loads(cell, sizes)
    assert loads == (0.001, 0.01, 0.2)
    header = tmp_path / "header.spice"
    header.write_text(spec.header(SS))
    swept = spec.measure_sweep([spec.dut(cell, sizes, load) for load in loads], header, extracted(cell),
                               tmp_path / "sweep")
    library = read.parse((ROOT / "lib" / f"kumo__{SS.name}.lib").read_text())
    group = read.timing(library, cell, "Y", "PAD", "combinational")
    for load in loads:
        alone = spec.measure("delay", spec.dut(cell, sizes, load), header, extracted(cell), tmp_path / f"{load:g}")
        assert swept[load] == pytest.approx(alone, rel=1e-6)
        for edge in ("rise", "fall"):
            slews, index, rows = read.table(group.one(f"cell_{edge}"))
            entry = rows[slews.index(spec.RECEIVER_SLEW_NS)][index.index(load)]
            assert swept[load][f"{edge}_ns"] == pytest.approx(entry, rel=LIBERTY_TOLERANCE)


def test_a_sweep_of_one_load_twice_is_refused():
    sizes = library_sizes()["ku_rxen_1"]
    with pytest.raises(KumoError, match="distinct loads"):
        spec.delay_sweep([spec.dut("ku_rxen_1", sizes, 0.01), spec.dut("ku_rxen_1", sizes)])


def test_a_sweep_whose_last_load_echoed_nothing_fails(tmp_path, monkeypatch):
    sizes = library_sizes()["ku_rxen_1"]
    devices = [spec.dut("ku_rxen_1", sizes, load) for load in (0.001, 0.2)]
    echoed = {"vpwr": 1.6, **{f"l0_{name}_{tag}": value for tag in ("rise", "fall")
                              for name, value in (("delay", 3e-10), ("v", 1.6 if tag == "rise" else 0.0),
                                                  ("e", 1e-14))}}
    monkeypatch.setattr(spec, "simulate", lambda *args, **kwargs: echoed)
    with pytest.raises(KumoError, match="into 0.2 pF: ngspice echoed no"):
        spec.measure_sweep(devices, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)


def test_judged_loads_are_the_ends_of_the_index_and_the_stated_load():
    sizes = library_sizes()
    assert spec.judged_loads("ku_txoe_8", sizes["ku_txoe_8"]) == (0.5, 5.0, 20.0)
    assert spec.judged_loads("ku_rxen_2", sizes["ku_rxen_2"]) == (0.001, 0.02, 0.2)


def power_entry(corner, cell, pin, related, figure, slew, load):
    """One internal_power entry of the committed Liberty, at a grid point."""
    library = read.parse((ROOT / "lib" / f"kumo__{corner.name}.lib").read_text())
    groups = [group for group in library.one("cell", cell).one("pin", pin).find("internal_power")
              if group.attributes.get("related_pin") == related]
    assert len(groups) == 1, f"{cell} {pin}: {len(groups)} internal_power groups from {related}"
    slews, loads, rows = read.table(groups[0].one(figure))
    return rows[slews.index(slew)][loads.index(load)]


def test_energies_against_the_committed_liberty(tmp_path):
    """The bench's energy of each edge is the rise_power or fall_power entry of the output's edge."""
    for cell, pin, related in (("ku_txoe_8", "PAD", "A"), ("ku_rxen_1", "Y", "PAD")):
        bench = measure("delay", cell, TT, tmp_path / cell)
        subject = device(cell)
        for edge in ("rise", "fall"):
            entry = power_entry(TT, cell, pin, related, f"{edge}_power", subject.slew_ns, subject.load_pf)
            assert bench[f"energy_{edge}_pJ"] == pytest.approx(entry, rel=LIBERTY_TOLERANCE), f"{cell} {edge}"


def reverse_biased_diffusion(cell, model, gate, net):
    """(area um2, perimeter um) of the source and drain diffusions on `net` of the extracted devices of `model`
    whose gate is on `gate`, summed over fingers. Nets are compared by their name before Magic's node suffix."""
    def base(node):
        return node.split("__")[0].lower()
    area = perimeter = 0.0
    fingers = 0
    for line in extracted(cell).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or words[5] != model:
            continue
        drain, gate_node, source = words[1], words[2], words[3]
        if base(gate_node) != gate.lower():
            continue
        values = dict(word.split("=") for word in words[6:])
        for node, a, p in ((drain, "ad", "pd"), (source, "as", "ps")):
            if base(node) == net.lower():
                area, perimeter, fingers = area + float(values[a]), perimeter + float(values[p]), fingers + 1
    assert fingers, f"the extracted {cell} has no {model} gated by {gate} with a diffusion on {net}"
    return area, perimeter


def bare_off_currents(folder, corner, devices):
    """Each device alone with the full supply from its drain to its body and its gate off: {name: amps}.
    devices: {name: (model, w, l, m, drain area um2, drain perimeter um, part)}, the area and perimeter
    summed over the m fingers. part "drain" gives the drain current, channel and junction; part
    "junction" gives the body current, the drain junction alone, for a device whose channel is not
    across the supply in the state."""
    deck = Path(folder) / "bare.sp"
    lines = ["bare off devices", ".option gmin=1e-15 abstol=1e-16", "vvpwr vpwr 0 {vdd}"]
    for name, (model, w, l, m, area, perimeter, part) in devices.items():
        junction = f"ad={area / m:.6g} pd={perimeter / m:.6g} as=0 ps=0"
        if "pfet" in model:  # drain at 0 through its own source; gate, source and body at VPWR
            lines += [f"v_{name} d_{name} 0 0", f"vb_{name} vpwr b_{name} 0",
                      f"x_{name} d_{name} vpwr vpwr b_{name} {model} w={w} l={l} m={m} {junction}"]
        else:  # drain at VPWR through its own source; gate, source and body at 0
            lines += [f"v_{name} d_{name} vpwr 0", f"vb_{name} b_{name} 0 0",
                      f"x_{name} d_{name} 0 0 b_{name} {model} w={w} l={l} m={m} {junction}"]
    lines += [".control", "op"]
    for name, entry in devices.items():
        source = "v" if entry[-1] == "drain" else "vb"
        lines += [f"let i_{name.lower()} = i({source}_{name})", f"echo i_{name.lower()} = $&i_{name.lower()}"]
    lines += [".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    found = spice.run(deck, Path(folder) / "run", corner, figures=[f"i_{name.lower()}" for name in devices])
    return {name: abs(found[f"i_{name.lower()}"]) for name in devices}


# With A, OE and PAD at 0, these nets sit a full VPWR from the well or substrate under their diffusions:
# (CDL device, its gate net, its reverse-biased drain net, part of its current in the state)
SLEEP_A0_PAD0 = (("XMOUTP", "PG", "PAD", "drain"),     # output pfet: channel and PAD's p+ in the n-well
                 ("XMINVN", "OE", "OEB", "drain"),     # enable inverter's nfet: channel and OEB's n+
                 ("XMNORP1", "OEB", "NG", "drain"),    # NOR's OEB-gated pfet: channel and NG's p+
                 ("XMNANDN1", "A", "PG", "junction"))  # NAND's A-gated nfet: PG's n+; its channel is in
                                                       # a stack of two off nfets


def test_sleep_leakage_against_the_bare_off_devices(tmp_path):
    """A and PAD at 0, ff_100C_1v95: the output pfet, the enable inverter's nfet and the NOR's OEB-gated pfet
    have the full VPWR across them, each with its own w, L and fingers from the cell's CDL and the drain
    area and perimeter that the extraction gives it; the NAND's PG diffusion adds its junction."""
    cdl = cdl_devices("ku_txoe_8", tuple(name for name, *_ in SLEEP_A0_PAD0))
    devices = {name: (*cdl[name], *reverse_biased_diffusion("ku_txoe_8", cdl[name][0], gate, net), part)
               for name, gate, net, part in SLEEP_A0_PAD0}
    bare = bare_off_currents(tmp_path, FF, devices)
    figures = measure("sleep", "ku_txoe_8", FF, tmp_path / "cell")
    hand = sum(bare.values()) * 1e12
    assert figures["state_a0_pad0_pA"] == pytest.approx(hand, rel=SLEEP_TOLERANCE)
    assert bare["XMOUTP"] * 1e12 < (1 - SLEEP_TOLERANCE) * figures["state_a0_pad0_pA"], \
        "the output pfet alone would pass too, so the comparison could not tell the predriver's part"
    assert abs(figures["state_a0_padvpwr_pA"] - hand) > SLEEP_TOLERANCE * hand, \
        "the other PAD state would pass too, so a swapped PAD level could not be caught"


def test_sleep_leakage_without_the_junctions_misses_the_cell(tmp_path):
    """The same devices with no drain area: the channels alone fall short of the sized cell's state by more
    than the tolerance, so the junctions are part of the comparison and not inside its slack."""
    cdl = cdl_devices("ku_txoe_8", ("XMOUTP", "XMINVN", "XMNORP1"))
    devices = {name: (*entry, 0.0, 0.0, "drain") for name, entry in cdl.items()}
    channels = sum(bare_off_currents(tmp_path, FF, devices).values()) * 1e12
    figures = measure("sleep", "ku_txoe_8", FF, tmp_path / "cell")
    assert channels < (1 - SLEEP_TOLERANCE) * figures["state_a0_pad0_pA"]


def test_a_diffusion_that_the_extraction_lacks_fails():
    """The output pfet has no diffusion on OE, and no pfet is gated by a net NOPE."""
    with pytest.raises(AssertionError, match="gated by PG with a diffusion on OE"):
        reverse_biased_diffusion("ku_txoe_8", "sky130_fd_pr__pfet_01v8_hvt", "PG", "OE")
    with pytest.raises(AssertionError, match="gated by NOPE"):
        reverse_biased_diffusion("ku_txoe_8", "sky130_fd_pr__pfet_01v8_hvt", "NOPE", "PAD")


def switching_point(folder, corner, netlist):
    """PAD where Y crosses VPWR/2, by bisecting operating points."""
    deck = Path(folder) / "op.sp"
    deck.write_text("receiver at one PAD level\n"
                    "xdut PAD EN Y VPWR VGND ku_rxen_1\nvvpwr VPWR 0 {vdd}\nvvgnd VGND 0 0\n"
                    "v_en EN 0 {vdd}\nv_pad PAD 0 {level * vdd}\n"
                    ".control\nop\nlet y_share = v(Y) / v(VPWR)\necho y_share = $&y_share\n.endc\n.end\n")
    low, high = 0.0, 1.0
    for step in range(BISECTIONS):
        middle = (low + high) / 2
        found = spice.run(deck, Path(folder) / f"op{step}", corner, netlist, {"level": middle}, ["y_share"])
        low, high = (middle, high) if found["y_share"] < 0.5 else (low, middle)
    return (low + high) / 2


def test_input_levels_bracket_the_switching_point_by_operating_points(tmp_path):
    figures = measure("vtc", "ku_rxen_1", SS, tmp_path / "vtc")
    switch = switching_point(tmp_path, SS, extracted("ku_rxen_1"))
    assert figures["vil_frac"] < switch < figures["vih_frac"]
    assert switch == pytest.approx(figures["switch_frac"], abs=2 ** -BISECTIONS + 1e-4)
