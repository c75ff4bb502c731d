import pytest

from conftest import ROOT, kumo
from kumo import sizes
from kumo.char import bench
from kumo.char.setup import setup
from kumo.errors import KumoError


def _projection(clamp_s):
    # drivers 3 x 3 x (100 x 2 s + 1 s) = 1809 s, tiehl 3 s, receivers 3 x 150 s
    return bench.project(3, 100, 2.0, 2.0, 1.0, [50.0] * 3, [clamp_s] * 3)


def test_projection_at_the_budget_is_inside():
    projection = _projection(46.0)
    assert projection.core_minutes == pytest.approx(40.0)
    assert projection.inside


def test_projection_just_past_the_budget_is_outside():
    projection = _projection(46.2)
    assert projection.core_minutes == pytest.approx(40.01)
    assert not projection.inside


def test_projection_counts_ten_cells():
    rows = dict((cell, seconds) for cell, seconds, _ in _projection(46.0).rows)
    assert len(rows) == 10
    assert rows["ku_txoe_4"] == rows["ku_txoe_8"] == 603.0
    assert rows["ku_tap"] == rows["ku_fill"] == 0.0


def test_projection_refuses_a_missing_corner():
    with pytest.raises(KumoError, match="each of 3 corners"):
        bench.project(3, 100, 2.0, 2.0, 1.0, [50.0] * 2, [46.0] * 3)


def test_missing_netlist_fails_before_any_session(tmp_path):
    work = tmp_path / "work"
    result = kumo("bench-char", "--work", work, "--extracted", tmp_path / "none")
    assert result.returncode == 1
    assert result.stderr.startswith("kumo: ") and "no such netlist" in result.stderr
    assert result.stdout == ""
    assert not work.exists()


def test_work_under_the_library_is_refused():
    result = kumo("bench-char", "--work", "build/lib/bench")
    assert result.returncode == 1
    assert "never writes under build/lib" in result.stderr


def test_trial_sizes_file_reads_back(tmp_path):
    driver = sizes.cell("ku_txoe_8", ROOT / "sizes.toml")
    path = tmp_path / "sizes.toml"
    path.write_text(bench.sizes_text(bench.TRIAL, bench.trial_sizes(driver, 16)))
    trial = sizes.cell(bench.TRIAL, path)
    assert trial["out_n"]["nf"] == trial["out_p"]["nf"] == 16
    assert {key: value for key, value in trial.items() if key not in ("out_n", "out_p")} == \
        {key: value for key, value in driver.items() if key not in ("out_n", "out_p")}
    # trial_sizes works on a copy, so the library's driver keeps its own fingers
    assert driver == sizes.cell("ku_txoe_8", ROOT / "sizes.toml") and driver["out_n"]["nf"] != 16


def test_one_pad_point():
    point = bench.pad_point(setup("ku_txoe_8", sizes.cell("ku_txoe_8", ROOT / "sizes.toml")))
    assert (point.kind, point.arc.related, point.load, point.slew) == ("combinational", "A", 5.0, 0.4)
