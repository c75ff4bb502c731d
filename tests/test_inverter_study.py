import importlib.util
import re
import subprocess
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from kumo import spice
from kumo.errors import KumoError

TT = spice.Corner("tt", "tt", 1.8, 25)
SPEC = ROOT / "signoff" / "inverter.toml"


def _hand():
    found = importlib.util.spec_from_file_location("inverter_hand", ROOT / "benches" / "inverter_hand.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


hand = _hand()


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    done = subprocess.run(["signoff", "extract", "signoff/inverter.toml", "inv_1000_1600_4", "--to", folder / "net",
                           "--out", folder / "log"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder / "net" / "inv_1000_1600_4.spice"


# VSW OF THE REFERENCE, THREE WAYS
def output_at(folder, vin):
    """The reference inverter's output from one .op run at vin."""
    body = [hand.reference_subckt(), "Vvcc vcc 0 1.8", "Vin in 0 " + f"{vin:.6f}", "xref out in vcc 0 ref_inverter",
            ".control", "op", "echo output $&v(out)", ".endc"]
    log = hand._run(folder, "tt", body, f"reference at {vin:.6f} V")
    match = re.search(r"^output (\S+)$", log, re.M)
    assert match, log[-500:]
    return float(match.group(1))


def bisected_threshold(folder, steps=14):
    low, high = 0.0, 1.8
    for step in range(steps):
        middle = (low + high) / 2
        if output_at(folder / str(step), middle) > 0.9:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_reference_threshold_from_the_sweep_against_bisected_op_runs_and_the_square_law(tmp_path, extracted):
    swept = spice.run(ROOT / "benches" / "inverter_vtc.sp", tmp_path / "sweep", TT, extracted,
                      figures=["vsw_ref"])["vsw_ref"]
    bisected = bisected_threshold(tmp_path / "op")
    nfet, pfet = hand.tables(tmp_path / "tables", "tt", "ref")
    square_law = hand.threshold(nfet, pfet)
    # 14 halvings of 1.8 V leave 0.11 mV, and the sweep steps by 1 mV
    assert swept == pytest.approx(bisected, abs=2e-3)
    assert swept == pytest.approx(square_law, rel=0.03)


# THE HAND MODEL'S PARTS
def _square_law_table(vt, k):
    grid = np.arange(0, hand.VDD + hand.STEP / 2, hand.STEP)
    gate = np.maximum(grid[:, None] - vt, 0)
    return np.broadcast_to(k / 2 * gate ** 2, (len(grid), len(grid))).copy()


def test_square_law_fit_recovers_its_own_device():
    vt, k = hand.square_law(_square_law_table(0.45, 2e-3))
    assert vt == pytest.approx(0.45, abs=1e-3)
    assert k == pytest.approx(2e-3, rel=1e-3)


@pytest.mark.parametrize("kn, kp, expected", [(1e-3, 1e-3, 0.9), (4e-3, 1e-3, (1.8 - 0.5 + 2 * 0.5) / 3),
                                              (1e-3, 4e-3, (1.8 - 0.5 + 0.5 * 0.5) / 1.5)])
def test_threshold_follows_the_current_ratio_both_ways(kn, kp, expected):
    nfet, pfet = _square_law_table(0.5, kn), _square_law_table(0.5, kp)
    assert hand.threshold(nfet, pfet) == pytest.approx(expected, abs=2e-3)


def test_a_crossing_that_never_comes_is_refused():
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(KumoError, match="never crosses 0.9 V rising 2 times"):
        hand._cross(times, np.linspace(0, 1.8, 11), 0.9, True, 2)


def test_a_vtc_without_gain_is_refused():
    # two equal resistors: the output sits at VDD / 2 whatever the input
    grid = np.arange(0, hand.VDD + hand.STEP / 2, hand.STEP)
    resistor = np.broadcast_to(1e-4 * grid[None, :], (len(grid), len(grid))).copy()
    with pytest.raises(KumoError, match="never reaches a slope of -1"):
        hand.vtc(resistor, resistor)


# THE ROWS
def spec_rows():
    with open(SPEC, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


def _hand_figure(row):
    return float(re.search(r"hand figure (\S+)", row["about"]).group(1))


def test_every_row_is_its_hand_figure_widened_by_its_tolerance():
    for name, row in spec_rows().items():
        figure = name.rsplit("_inv4_", 1)[0]
        share = hand.TOLERANCES[figure]
        value = _hand_figure(row)
        assert row["min"] == pytest.approx(value * (1 - share), rel=2e-3), name
        assert row["max"] == pytest.approx(value * (1 + share), rel=2e-3), name
        # a factor of 2 either way falls outside
        assert row["max"] < 2 * row["min"] and row["min"] > row["max"] / 2, name


@pytest.mark.parametrize("process", hand.PROCESSES)
def test_rise_and_fall_rows_catch_a_swapped_edge(process):
    rows = spec_rows()
    rise, fall = rows[f"t_rise_inv4_{process}"], rows[f"t_fall_inv4_{process}"]
    assert rise["min"] > _hand_figure(fall)
    assert fall["max"] < _hand_figure(rise)


def test_each_figure_has_a_row_at_each_process():
    names = set(spec_rows())
    assert names == {f"{figure}_inv4_{process}" for figure in hand.NAMES for process in hand.PROCESSES}


def test_rows_are_what_the_hand_script_prints_now(tmp_path, capsys):
    # the rows are written once by the script; a change of the cell or the models that moves a hand figure
    # must be followed by writing them again
    assert hand.main(["--rows", "--work", str(tmp_path)]) == 0
    printed = tomllib.loads(capsys.readouterr().out)["spec"]
    assert {row["name"]: row for row in printed} == spec_rows()
