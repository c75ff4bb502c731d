import shutil

import pytest

from conftest import CASES
from kumo.char import compare
from kumo.errors import KumoError

SMALL = CASES / "compare" / "kumo__tt_025C_1v80.lib"
NAME = SMALL.name
RISE = '"0.100000, 1.000000", \\\n                        "0.150000, 1.200000" \\'


def pair(tmp_path, before=None, after=None):
    """Folders before/ and after/, each with the small library, changed by the (old, new) text replacements."""
    folders = []
    for side, edits in (("before", before), ("after", after)):
        folder = tmp_path / side
        folder.mkdir()
        text = SMALL.read_text()
        for old, new in edits or ():
            assert text.count(old) >= 1, old
            text = text.replace(old, new, 1)
        (folder / NAME).write_text(text)
        folders.append(folder)
    return folders


def cell_rise(first, second):
    """The cell_rise table's first row; the internal power table keeps its own."""
    return [(RISE, RISE.replace("0.100000, 1.000000", f"{first}, {second}"))]


def power(first):
    marker = 'rise_power ("kumo_template_power") {\n                    index_1 ("0.050000, 0.400000");\n' \
             '                    index_2 ("0.001000, 0.200000");\n                    values ( \\\n' \
             '                        "0.100000'
    return [(marker, marker.replace('"0.100000', f'"{first}'))]


def test_same_files_pass(tmp_path):
    result = compare.compare(*pair(tmp_path))
    assert result.passed and result.numbers > 10 and result.outside == []


# TOLERANCE OF A TIME VALUE
# 0.1 ns takes the 2 ps floor, 1 ns its 1 %
@pytest.mark.parametrize("first, second, inside", [
    ("0.101900", "1.000000", True), ("0.102100", "1.000000", False),
    ("0.098100", "1.000000", True), ("0.097900", "1.000000", False),
    ("0.100000", "1.009900", True), ("0.100000", "1.010100", False),
    ("0.100000", "0.990100", True), ("0.100000", "0.989900", False),
], ids=["2 ps less 0.1 up", "2 ps and 0.1 up", "2 ps less 0.1 down", "2 ps and 0.1 down",
        "1 % less 0.1 up", "1 % and 0.1 up", "1 % less 0.1 down", "1 % and 0.1 down"])
def test_time_value_just_past_the_tolerance_in_each_direction(tmp_path, first, second, inside):
    result = compare.compare(*pair(tmp_path, after=cell_rise(first, second)))
    assert result.passed == inside
    assert len(result.outside) == (0 if inside else 1)
    if not inside:
        assert "cell_rise" in result.outside[0].path


@pytest.mark.parametrize("changed", ["before", "after"])
def test_either_side_may_hold_the_larger_value(tmp_path, changed):
    edits = {changed: cell_rise("0.103000", "1.000000")}
    result = compare.compare(*pair(tmp_path, **edits))
    assert not result.passed and len(result.outside) == 1


@pytest.mark.parametrize("first, inside", [("0.100900", True), ("0.101100", False), ("0.099100", True),
                                           ("0.098900", False)])
def test_energy_takes_no_time_floor(tmp_path, first, inside):
    # 0.0011 pJ on 0.1 pJ is 1.1 %, which a delay of 0.1 ns would pass under its 2 ps floor
    result = compare.compare(*pair(tmp_path, after=power(first)))
    assert result.passed == inside


# MISSING AND GARBLED
@pytest.mark.parametrize("side", ["before", "after"])
def test_table_missing_from_one_side_fails(tmp_path, side):
    start = SMALL.read_text().index("            internal_power () {")
    end = SMALL.read_text().index("        }\n    }\n}")
    block = SMALL.read_text()[start:end]
    result = compare.compare(*pair(tmp_path, **{side: [(block, "")]}))
    assert not result.passed
    missing = result.only_before if side == "after" else result.only_after
    assert missing and all("internal_power" in path for path in missing)


@pytest.mark.parametrize("side", ["before", "after"])
def test_file_missing_from_one_side_fails(tmp_path, side):
    before, after = pair(tmp_path)
    (before if side == "before" else after).joinpath(NAME).rename(tmp_path / "away.lib")
    (before if side == "before" else after).joinpath("kumo__other.lib").write_text(SMALL.read_text())
    result = compare.compare(before, after)
    assert not result.passed
    assert (result.files_only_after if side == "before" else result.files_only_before) == [NAME]


def test_changed_function_fails(tmp_path):
    result = compare.compare(*pair(tmp_path, after=[('function : "!A"', 'function : "A"')]))
    assert not result.passed and len(result.changed_text) == 1


@pytest.mark.parametrize("garbled", ['    cell ("ku_small") {\n', '"0.150000, 1.200000" \\'],
                         ids=["unclosed group", "unclosed string"])
def test_garbled_file_is_refused(tmp_path, garbled):
    before, after = pair(tmp_path)
    text = SMALL.read_text().replace(garbled, garbled.replace("{", "").replace('" \\', " \\"), 1)
    (after / NAME).write_text(text)
    with pytest.raises(KumoError, match=NAME):
        compare.compare(before, after)


def test_no_files_is_refused(tmp_path):
    with pytest.raises(KumoError, match="no Liberty file"):
        compare.compare(tmp_path, tmp_path)


def test_command_writes_its_report_and_fails_outside_the_tolerance(tmp_path):
    before, after = pair(tmp_path, after=cell_rise("0.103000", "1.000000"))
    report = tmp_path / "report.txt"
    assert compare.main([str(before), str(after), "--report", str(report)]) == 1
    text = report.read_text()
    assert text.startswith("Generated by python -m kumo.char.compare ")
    assert "values outside the tolerance: 1" in text and text.rstrip().endswith("verdict: FAILED")
    shutil.copy(before / NAME, after / NAME)
    assert compare.main([str(before), str(after)]) == 0
