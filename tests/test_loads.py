import pytest

from conftest import CASES
from kumo.char import loads, read
from kumo.errors import KumoError

SMALL = CASES / "loads" / "kumo__ss_n40C_1v60.lib"
NAME = SMALL.name
STATED_RISE = '"1.000000, 1.500000, 21.000000"'  # cell_rise of a driver at 0.4 ns
STATED_FALL = '"0.950000, 1.700000, 20.500000"'
DISABLE_RISE = '"0.450000, 0.450000, 0.520000"'  # three_state_disable at 0.4 ns
DISABLE_FALL = '"0.500000, 0.500000, 0.500000"'
ENABLE_FALL = '"1.130000, 1.610000, 19.500000"'  # three_state_enable at 0.4 ns
DRIVER_ARCS = ["A to PAD combinational", "OE to PAD three_state_disable", "OE to PAD three_state_enable"]


def edited(cell, edits):
    """The small library with the (old, new) replacements made inside cell's group, each at its first place."""
    text = SMALL.read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.find("    cell (", start + 1)
    end = len(text) if end < 0 else end
    block = text[start:end]
    for old, new in edits:
        assert old in block, old
        block = block.replace(old, new, 1)
    return text[:start] + block + text[end:]


def pair(tmp_path, cell="ku_txoe_8", before=(), after=()):
    """Folders before/ and after/, each with the small library, changed inside cell by the replacements."""
    folders = []
    for side, edits in (("before", before), ("after", after)):
        folder = tmp_path / side
        folder.mkdir()
        (folder / NAME).write_text(edited(cell, edits))
        folders.append(folder)
    return folders


def run(folders, *options):
    return loads.main([str(folder) for folder in folders] + list(options))


def rows_of(result, target, kind="combinational"):
    found = [rows for name, arc, rows in result if name == target and arc.kind == kind]
    assert len(found) == 1
    return found[0]


def missed_lines(out):
    return [line for line in out.splitlines() if line.startswith("miss:")]


# WORSE EDGE
def test_worse_edge_is_rise_or_fall_whichever_is_larger():
    # at 0.5 and 20 pF the rise is larger, at 1 pF the fall
    index, worse = loads.worse_edges(read.parse(SMALL.read_text()), "ku_txoe_4")
    assert index.points == (0.5, 1.0, 20.0)
    assert worse == [(1.0, "rise"), (1.7, "fall"), (21.0, "rise")]


def test_receiver_is_read_at_its_own_slew():
    _, worse = loads.worse_edges(read.parse(SMALL.read_text()), "ku_rxen_2")
    assert worse == [(0.4, "rise"), (0.47, "fall"), (2.0, "rise")]


def test_three_state_arcs_are_read_at_the_enable_slew_and_every_load():
    # the disable row at 0.4 ns is flat but for its last load, where the rise is larger
    library = read.parse(SMALL.read_text())
    disable, enable = loads.arcs("ku_txoe_16")[1:]
    index, worse = loads.worse_edges(library, "ku_txoe_16", disable)
    assert index.points == (0.5, 1.0, 20.0)
    assert worse == [(0.5, "fall"), (0.5, "fall"), (0.52, "rise")]
    assert loads.worse_edges(library, "ku_txoe_16", enable)[1] == [(1.13, "fall"), (1.61, "fall"), (23.0, "rise")]


def test_a_receiver_has_only_its_data_arc():
    assert [str(arc) for arc in loads.arcs("ku_rxen_1")] == ["PAD to Y combinational"]
    assert [str(arc) for arc in loads.arcs("ku_txoe_4")] == DRIVER_ARCS


@pytest.mark.parametrize("before_edge, after_edge", [("rise", "fall"), ("fall", "rise")])
def test_each_side_takes_its_own_worse_edge(tmp_path, before_edge, after_edge):
    slower = {"rise": [(STATED_RISE, '"1.100000, 1.500000, 21.000000"')],
              "fall": [(STATED_FALL, '"1.200000, 1.700000, 20.500000"')]}
    result = loads.compare(*pair(tmp_path, before=slower[before_edge], after=slower[after_edge]))
    first = rows_of(result, "ku_txoe_8")[0]
    assert first.before[1] == before_edge and first.after[1] == after_edge
    assert first.ratio == pytest.approx(first.after[0] / first.before[0])
    assert first.ratio == pytest.approx(1.2 / 1.1 if after_edge == "fall" else 1.1 / 1.2)


@pytest.mark.parametrize("before_edge, after_edge", [("rise", "fall"), ("fall", "rise")])
def test_each_side_takes_its_own_worse_edge_of_the_disable_arc(tmp_path, before_edge, after_edge):
    slower = {"rise": [(DISABLE_RISE, '"0.600000, 0.450000, 0.520000"')],
              "fall": [(DISABLE_FALL, '"0.550000, 0.500000, 0.500000"')]}
    result = loads.compare(*pair(tmp_path, before=slower[before_edge], after=slower[after_edge]))
    first = rows_of(result, "ku_txoe_8", "three_state_disable")[0]
    assert first.before[1] == before_edge and first.after[1] == after_edge
    assert first.ratio == pytest.approx(0.55 / 0.6 if after_edge == "fall" else 0.6 / 0.55)
    assert first.miss == (after_edge == "rise")


# LIMIT
def test_same_files_pass(tmp_path, capsys):
    assert run(pair(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "miss:" not in out and out.rstrip().endswith("every load within 1.02 times before")
    headings = [line.split(" at an input slew of ") for line in out.splitlines() if line.startswith("ku_")]
    assert headings == [[f"{target}: {arc}", "0.4 ns"] for target in ("ku_txoe_4", "ku_txoe_8", "ku_txoe_16")
                        for arc in DRIVER_ARCS] + [[f"{target}: PAD to Y combinational", "0.5 ns"]
                                                   for target in ("ku_rxen_1", "ku_rxen_2")]


@pytest.mark.parametrize("after, status", [("1.019900", 0), ("1.020100", 1)])
def test_ratio_just_either_side_of_the_limit(tmp_path, capsys, after, status):
    assert run(pair(tmp_path, after=[(STATED_RISE, STATED_RISE.replace("1.000000", after))])) == status
    assert missed_lines(capsys.readouterr().out) == ([] if status == 0 else [
        "miss: ku_txoe_8 A to PAD combinational at 0.5 pF, 1.0201 times before (1.0201 ns rise against 1.0000 ns "
        "rise)"])


@pytest.mark.parametrize("after, status", [("0.509950", 0), ("0.510050", 1)])
def test_disable_ratio_just_either_side_of_the_limit(tmp_path, capsys, after, status):
    assert run(pair(tmp_path, after=[(DISABLE_FALL, DISABLE_FALL.replace("0.500000", after, 1))])) == status
    assert missed_lines(capsys.readouterr().out) == ([] if status == 0 else [
        "miss: ku_txoe_8 OE to PAD three_state_disable at 0.5 pF, 1.0201 times before (0.5101 ns fall against "
        "0.5000 ns fall)"])


def test_misses_of_every_arc_are_listed_together(tmp_path, capsys):
    edits = [(STATED_RISE, '"1.000000, 1.500000, 21.500000"'), (ENABLE_FALL, '"1.130000, 1.700000, 19.500000"'),
             (DISABLE_RISE, '"0.450000, 0.450000, 0.600000"')]
    assert run(pair(tmp_path, after=edits)) == 1
    out = capsys.readouterr().out
    assert missed_lines(out) == [
        "miss: ku_txoe_8 A to PAD combinational at 20 pF, 1.0238 times before (21.5000 ns rise against 21.0000 ns "
        "rise)",
        "miss: ku_txoe_8 OE to PAD three_state_disable at 20 pF, 1.1538 times before (0.6000 ns rise against "
        "0.5200 ns rise)",
        "miss: ku_txoe_8 OE to PAD three_state_enable at 1 pF, 1.0559 times before (1.7000 ns fall against "
        "1.6100 ns fall)"]
    assert out.rstrip().endswith("verdict: FAILED, 3 loads above 1.02 times before")


def test_faster_after_passes(tmp_path):
    assert run(pair(tmp_path, before=[(STATED_RISE, STATED_RISE.replace("1.000000", "1.300000"))])) == 0


def test_two_runs_give_the_same_bytes(tmp_path, capsys):
    folders = pair(tmp_path, after=[(STATED_FALL, '"1.200000, 1.700000, 20.500000"')])
    outputs = []
    for _ in range(2):
        assert run(folders) == 1
        outputs.append(capsys.readouterr().out)
    assert outputs[0] == outputs[1]


def test_report_names_the_command_and_the_commits(tmp_path, capsys):
    folders = pair(tmp_path)
    report = tmp_path / "report.txt"
    assert run(folders, "--commits", "d4efc15", "587b0dc", "--report", str(report)) == 0
    first = report.read_text().splitlines()[0]
    assert first.startswith(f"Generated by python -m kumo.char.loads {folders[0]} {folders[1]} --commits d4efc15 "
                            "587b0dc --report ")
    assert f"{folders[1]} (commit 587b0dc) against {folders[0]} (commit d4efc15)" in report.read_text()
    assert report.read_text() == capsys.readouterr().out


# MISSING AND GARBLED
def missing_file(tmp_path):
    folders = pair(tmp_path)
    (folders[1] / NAME).rename(tmp_path / "away.lib")
    return folders


def missing_folder(tmp_path):
    return [pair(tmp_path)[0], tmp_path / "nowhere"]


def edited_after(edits, cell="ku_txoe_8"):
    return lambda tmp_path: pair(tmp_path, cell, after=edits)


def disable_group():
    """The text of the first three_state_disable timing group of the small library."""
    text = SMALL.read_text()
    start = text.rindex("            timing () {\n", 0, text.index('timing_type : "three_state_disable"'))
    return text[start:text.index("\n            }\n", start) + len("\n            }\n")]


def binary_file(tmp_path):
    folders = pair(tmp_path)
    (folders[1] / NAME).write_bytes(b"\xff\xfe library")
    return folders


@pytest.mark.parametrize("make, message", [
    (missing_file, "no such Liberty file"),
    (missing_folder, "no such folder"),
    (edited_after([('cell ("ku_rxen_2")', 'cell ("ku_rxen_3")')], "ku_rxen_2"), "0 cell groups ku_rxen_2"),
    (edited_after([('related_pin : "A"', 'related_pin : "OE"')]), "0 combinational timing groups of PAD from A"),
    (edited_after([("cell_fall (", "fall_transition (")]), "0 cell_fall tables"),
    (edited_after([('index_1 ("0.050000, 0.400000")', 'index_1 ("0.050000, 0.300000")')]),
     "0.4 is not one of its points"),
    (edited_after([('"0.500000, 1.000000, 20.000000"', '"0.500000, 2.000000, 20.000000"')] * 2),
     "the load index is 0.5, 1, 20 pF in .*before.* and 0.5, 2, 20 pF in .*after"),
    (edited_after([('"0.500000, 1.000000, 20.000000"', '"0.500000, 2.000000, 20.000000"')]),
     "cell_rise is indexed at 0.5, 2, 20 pF and cell_fall at 0.5, 1, 20 pF"),
    (edited_after([(STATED_RISE, '"1.000000, 1.500000"')]), "not 2 by 3"),
    (edited_after([(STATED_RISE, '"0.000000, 1.500000, 21.000000"')]), "not above zero"),
    (edited_after([(STATED_RISE, '"1.000000, 1.5x0000, 21.000000"')]), "not a list of numbers"),
    (edited_after([("            }\n        }\n", "        }\n")]), "is not closed"),
    (edited_after([(disable_group(), "")]), "0 three_state_disable timing groups of PAD from OE"),
    (edited_after([('timing_type : "three_state_enable"', 'timing_type : "three_state_disable"')]),
     "2 three_state_disable timing groups of PAD from OE"),
    (edited_after([('index_1 ("0.050000, 0.400000, 1.500000")', 'index_1 ("0.050000, 0.500000, 1.500000")')]),
     "three_state_enable cell_rise input slew: 0.4 is not one of its points"),
    (edited_after([(DISABLE_FALL, '"0.500000, 0.000000, 0.500000"')]),
     "three_state_disable: cell_fall holds a delay that is not above zero"),
    (binary_file, "codec can't decode"),
], ids=["missing file", "missing folder", "missing cell", "missing arc", "missing cell_fall", "slew off the index",
        "load indexes differ", "rise and fall indexes differ", "short row", "zero delay", "garbled number",
        "unclosed group", "missing disable arc", "two disable arcs", "enable slew off the index",
        "zero disable delay", "not text"])
def test_a_check_that_cannot_run_fails(tmp_path, capsys, make, message):
    folders = make(tmp_path)
    with pytest.raises(KumoError, match=message):
        loads.compare(*folders)
    report = tmp_path / "report.txt"
    assert run(folders, "--report", str(report)) == 2
    captured = capsys.readouterr()
    assert captured.err.startswith("kumo: ") and captured.out == "" and not report.exists()


def test_missing_before_file_fails_too(tmp_path, capsys):
    folders = pair(tmp_path)
    (folders[0] / NAME).unlink()
    assert run(folders) == 2
    assert "before" in capsys.readouterr().err
