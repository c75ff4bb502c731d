import importlib.util
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from kumo import sizes, spice
from kumo.errors import KumoError

BENCH = CASES / "clamp_bench"
POST = ROOT / "benches" / "clamp_leakage.py"
LEAKAGE_DECK = ROOT / "benches" / "clamp_leakage.sp"
CAPACITANCE_DECK = ROOT / "benches" / "clamp_capacitance.sp"
EXTRACTED = ROOT / "build" / "extracted" / "ku_clamp_gg.spice"
LIMIT_PA = 100
CORNERS = spice.corners(ROOT / spice.LIMITS)
WORKERS = 2  # ngspice runs at once

# The ramp averages the junction capacitance over PAD from 0 to VPWR, while the small signal sees it
# at VPWR/2 only. 20 % allows for that and still catches a factor of 2.
CAPACITANCE_TOLERANCE = 0.2
# The clamp's pad current holds its drain junctions' leakage too, which the bare model device lacks.
# 25 % allows for that and still catches a factor of 2.
LEAKAGE_TOLERANCE = 0.25

_spec = importlib.util.spec_from_file_location("clamp_leakage", POST)
reduction = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(reduction)


def post(folder):
    """The post script as signoff runs it: system python3 from the project's root, on the run's folder."""
    return subprocess.run(["python3", str(POST)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def post_on(case, folder):
    if case is not None:
        shutil.copy(BENCH / case, folder / "clamp_leakage.dat")
    return post(folder)


def figure(result):
    match = re.search(r"^pad_leakage_pA = (\S+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and match, result.stderr
    return float(match.group(1))


def extracted_netlist(path=EXTRACTED):
    if not Path(path).is_file():
        raise KumoError(f"{path}: no such netlist; run make extract, which writes it with "
                        f"signoff extract signoff/kumo.toml ku_clamp_gg")
    return path


# REDUCTION
@pytest.mark.parametrize("case, expected, source, point", [
    ("largest_pad_negative.dat", 80, "pad", "0"),
    ("largest_vgnd_positive.dat", 80, "VGND", "VPWR"),
    ("largest_vpwr_negative.dat", 80, "VPWR", "0"),
    ("largest_pad_positive.dat", 80, "pad", "VPWR/2"),
    ("largest_vgnd_half.dat", 80, "VGND", "VPWR/2"),
    ("largest_vpwr_end.dat", 80, "VPWR", "VPWR"),
    ("just_above.dat", 100.5, "VGND", "VPWR"),
    ("just_below.dat", 99.5, "VGND", "VPWR"),
])
def test_reduction_takes_largest_magnitude(tmp_path, case, expected, source, point):
    result = post_on(case, tmp_path)
    assert figure(result) == pytest.approx(expected, rel=1e-6)
    assert f"largest from the {source} source with PAD at {point}\n" in result.stdout


@pytest.mark.parametrize("case, named", [
    (None, "no such file"),
    ("empty.dat", "empty"),
    ("header_only.dat", "no point with PAD at 0, VPWR/2, VPWR"),
    ("missing_half.dat", "no point with PAD at VPWR/2"),
    ("repeated_point.dat", "PAD at 0 a second time"),
    ("off_point.dat", "PAD at 0.3000 VPWR is none of the three points"),
    ("no_vgnd_column.dat", "the header lacks i(vvgnd)"),
    ("short_row.dat", "line 3: 5 fields under a header of 6"),
    ("garbled_text.dat", "line 3: not a row of numbers"),
    ("nan.dat", "line 4: a value is not finite"),
    ("all_zero.dat", "nothing was measured"),
])
def test_reduction_refuses(tmp_path, case, named):
    result = post_on(case, tmp_path)
    assert result.returncode != 0
    assert named in result.stderr
    assert "pad_leakage_pA" not in result.stdout


def test_reduction_needs_run_folder():
    result = subprocess.run(["python3", str(POST)], cwd=ROOT, capture_output=True, text=True,
                            env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# RUNNER
def test_runner_reads_figures(tmp_path):
    deck = tmp_path / "figures.sp"
    deck.write_text("runner figures\nV1 a 0 {vdd}\nR1 a 0 1k\n.control\nop\nlet half_vdd = v(a) / 2\n"
                    "print half_vdd\n.endc\n.end\n")
    found = spice.run(deck, tmp_path / "run", CORNERS["ss_n40C_1v60"], figures=["half_vdd"])
    assert found["half_vdd"] == pytest.approx(0.8)


@pytest.mark.parametrize("body, named", [
    ("X1 a 0 no_such_cell\n.op\n", "unknown subckt"),
    ("V1 a 0 1\nR1 a 0 1k\n.control\nop\nquit 3\n.endc\n", "exited with 3"),
    ("V1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n", "printed no pad_leakage_pA"),
    ("V1 a 0 1\nR1 a 0 1k\n.control\nop\necho pad_leakage_pA = nan\n.endc\n", "is not a finite number"),
])
def test_runner_refuses(tmp_path, body, named):
    deck = tmp_path / "broken.sp"
    deck.write_text(f"runner refusal\n{body}.end\n")
    with pytest.raises(KumoError, match=re.escape(named)):
        spice.run(deck, tmp_path / "run", CORNERS["tt_025C_1v80"], figures=["pad_leakage_pA"])


def test_runner_refuses_missing_netlist(tmp_path):
    with pytest.raises(KumoError, match="no such netlist"):
        spice.run(LEAKAGE_DECK, tmp_path, CORNERS["tt_025C_1v80"], netlist=tmp_path / "ku_clamp_gg.spice")


def test_runner_refuses_missing_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KumoError, match="sky130.lib.spice: no such file"):
        spice.run(LEAKAGE_DECK, tmp_path, CORNERS["tt_025C_1v80"], netlist=BENCH / "ku_clamp_gg.spice")


@pytest.mark.parametrize("text, named", [
    (None, "no such file"),
    ("[[corner]\n", "not valid TOML"),
    ('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\ntemp = 25\n', "lacks 'vdd'"),
    ('[[corner]]\nname = "x"\nprocess = "fs"\nvdd = 1.8\ntemp = 25\n', "process 'fs'"),
    ("[[spec]]\nname = \"x\"\n", "holds no [[corner]]"),
])
def test_corners_refuse(tmp_path, text, named):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(KumoError, match=re.escape(named)):
        spice.corners(path)


# WHOLE LEAKAGE BENCH ON SCHEMATICS
def leakage_figure(netlist, corner, folder):
    spice.run(LEAKAGE_DECK, folder, corner, netlist=netlist)
    return figure(post(folder))


@pytest.fixture(scope="module")
def schematic_runs(tmp_path_factory):
    corner = CORNERS["ff_100C_1v95"]
    cases = ["ku_clamp_gg.spice", "nfet_gate_pad.spice", "pfet_gate_pad.spice"]
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {case: pool.submit(leakage_figure, BENCH / case, corner, tmp_path_factory.mktemp(case))
                for case in cases}
    return jobs


def test_schematic_cases_carry_seed_sizes():
    seed = sizes.cell("ku_clamp_gg", ROOT / "sizes.toml")
    for case in ("ku_clamp_gg.spice", "nfet_gate_pad.spice", "pfet_gate_pad.spice"):
        devices = re.findall(r"^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__(\S+) w=(\S+) l=(\S+) m=(\d+)$",
                             (BENCH / case).read_text(), re.MULTILINE)
        found = sorted((kind, round(float(w) * 1000), round(float(l) * 1000), int(m)) for kind, w, l, m in devices)
        assert found == sorted((d["kind"], d["w"], d["l"], d["nf"]) for d in (seed["nfet"], seed["pfet"])), case


def test_good_clamp_below_limit(schematic_runs):
    assert schematic_runs["ku_clamp_gg.spice"].result() < LIMIT_PA


@pytest.mark.parametrize("case", ["nfet_gate_pad.spice", "pfet_gate_pad.spice"])
def test_gate_tied_to_pad_above_limit(schematic_runs, case):
    assert schematic_runs[case].result() > LIMIT_PA


# SECOND METHODS ON THE EXTRACTED NETLIST
def test_missing_extracted_netlist_names_make_extract(tmp_path):
    with pytest.raises(KumoError, match="run make extract"):
        extracted_netlist(tmp_path / "ku_clamp_gg.spice")


def pad_current_at_vpwr(netlist, corner, folder):
    """pA into PAD from the pad's source with PAD at VPWR, read from the bench's own data file."""
    spice.run(LEAKAGE_DECK, folder, corner, netlist=netlist)
    return -reduction.read(folder / reduction.DATA)[1.0]["pad"] * 1e12


@pytest.fixture(scope="module")
def second_runs(tmp_path_factory):
    netlist = extracted_netlist()
    nfet = sizes.cell("ku_clamp_gg", ROOT / "sizes.toml")["nfet"]
    size = {"finger_w": nfet["w"] / 1000, "finger_l": nfet["l"] / 1000, "fingers": nfet["nf"]}
    tt, ff = CORNERS["tt_025C_1v80"], CORNERS["ff_100C_1v95"]
    mktemp = tmp_path_factory.mktemp
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {
            "ramp": pool.submit(spice.run, CAPACITANCE_DECK, mktemp("ramp"), tt, netlist,
                                figures=["pad_capacitance_fF"]),
            "ac": pool.submit(spice.run, BENCH / "clamp_ac.sp", mktemp("ac"), tt, netlist,
                              figures=["pad_capacitance_ac_fF"]),
            "clamp": pool.submit(pad_current_at_vpwr, netlist, ff, mktemp("clamp")),
            "nfet": pool.submit(spice.run, BENCH / "nfet_off.sp", mktemp("nfet"), ff, params=size,
                                figures=["nfet_off_pA"]),
        }
    return jobs


def test_capacitance_against_small_signal(second_runs):
    ramp = second_runs["ramp"].result()["pad_capacitance_ff"]
    small_signal = second_runs["ac"].result()["pad_capacitance_ac_ff"]
    assert small_signal > 0
    assert math.isclose(ramp, small_signal, rel_tol=CAPACITANCE_TOLERANCE)


def test_leakage_against_bare_nfet(second_runs):
    clamp = second_runs["clamp"].result()
    nfet = second_runs["nfet"].result()["nfet_off_pa"]
    assert nfet > 0
    assert math.isclose(clamp, nfet, rel_tol=LEAKAGE_TOLERANCE)
