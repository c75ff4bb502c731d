import os
import re
import subprocess

import pytest

from conftest import ROOT, sizes_tables
from kumo.cells import PORTS

BLOCK = ROOT / "build" / "block"
TECH_LEF = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "python3"
SUPPLIES = {"VPWR", "VGND"}


def row_cells():
    return [cell for cell, table in sizes_tables().items() if cell.startswith("ku_")]


def stream(out, cells, def_path=None):
    def_path = def_path or BLOCK / "final.def"
    assert (BLOCK / "final.def").is_file(), "build/block/final.def is missing; run make block first"
    lefs = [ROOT / "build" / "lef" / f"{cell}.lef" for cell in row_cells()] + [ROOT / "build" / "lef" / "ku_site.lef"]
    gds = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in cells]
    return subprocess.run([KLAYOUT_PYTHON, ROOT / "block" / "stream.py", def_path, out, TECH_LEF, *lefs, "--", *gds],
                          capture_output=True, text=True, cwd=ROOT)


def test_the_block_instantiates_every_row_cell_with_signal_ports():
    netlist = (ROOT / "block" / "kumo_bank.v").read_text()
    for cell in row_cells():
        family = sizes_tables()[cell]["family"]
        if {port for port, _ in PORTS[family]} == SUPPLIES:
            continue  # taps and fill are placed by the flow
        assert re.search(rf"^\s*{cell}\s+\w+\s*\(", netlist, re.M), f"{cell} is not in the block"


def test_every_pad_has_a_driver_a_receiver_and_a_clamp():
    netlist = (ROOT / "block" / "kumo_bank.v").read_text()
    pads = sorted(set(re.findall(r"\.PAD\((PAD\d+)\)", netlist)))
    assert len(pads) >= 4
    for pad in pads:
        users = re.findall(rf"^\s*(ku_\w+)\s+\w+\s*\([^;]*\.PAD\({pad}\)", netlist, re.M)
        assert sorted(user.rsplit("_", 1)[0] for user in users) == ["ku_clamp", "ku_rxen", "ku_txoe"], pad


def test_the_flow_places_taps_and_fill():
    flow = (ROOT / "block" / "flow.tcl").read_text()
    assert "-tapcell_master ku_tap" in flow and "filler_placement ku_fill" in flow


def test_stream_takes_every_cell_from_its_gds(tmp_path):
    done = stream(tmp_path / "block.gds", row_cells())
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "block.gds").is_file()


def test_stream_refuses_a_cell_without_its_gds(tmp_path):
    done = stream(tmp_path / "block.gds", [cell for cell in row_cells() if cell != "ku_fill"])
    assert done.returncode != 0
    assert "ku_fill is placed" in done.stderr
    assert not (tmp_path / "block.gds").exists()


def test_stream_refuses_a_missing_def(tmp_path):
    done = stream(tmp_path / "block.gds", row_cells(), tmp_path / "none.def")
    assert done.returncode != 0
    assert "no such file" in done.stderr
