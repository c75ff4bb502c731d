import os
from pathlib import Path

import pytest

from conftest import ROOT
from kumo import ebufn, sizes, spec, spice
from kumo.char import area_um2
from kumo.char.setup import setup as cell_setup
from kumo.errors import KumoError

EXTRACTED = ROOT / "build" / "extracted" / "ku_txoe_8.spice"
LIBERTY = ROOT / "lib" / "kumo__tt_025C_1v80.lib"
KIT_PORTS = "A TE_B VGND VNB VPB VPWR Z"


def _driver_sizes():
    return sizes.cell(ebufn.OURS, ROOT / "sizes.toml")


@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extract first")
    return EXTRACTED


@pytest.fixture(scope="module")
def typical(extracted, tmp_path_factory):
    """The delay bench and the short-circuit run at tt on the extracted ku_txoe_8."""
    folder = tmp_path_factory.mktemp("typical")
    corner = spice.corners(ROOT / spice.LIMITS)[ebufn.TYPICAL]
    header = folder / "header.sp"
    header.write_text(spec.header(corner))
    device = spec.dut(ebufn.OURS, _driver_sizes())
    bench = spec.measure("delay", device, header, extracted, folder / "delay")
    short = ebufn.short_circuit(device, header, extracted, folder / "short_circuit")
    return corner, bench, short


# ENERGY AGAINST THE HAND FIGURE
def test_energy_of_one_rise_and_fall_of_a_against_the_hand_figure(extracted, typical):
    corner, bench, _ = typical
    capacitances = {"PAD": ebufn.pad_capacitance_fF(LIBERTY), **ebufn.node_capacitances_fF(extracted)}
    hand = ebufn.hand_energy_pJ(corner.vdd, capacitances)
    measured = bench["energy_rise_pJ"] + bench["energy_fall_pJ"]
    assert ebufn.hand_agrees(measured, hand), f"bench {measured:.4g} pJ, hand {hand:.4g} pJ"
    # A load's CV2 taken off the wrong edge leaves the sum but moves each edge by 16 pJ; the split itself
    # follows where each gate's charge returns, which no node capacitance tells.
    for edge in ("rise", "fall"):
        assert 0 < bench[f"energy_{edge}_pJ"] < hand * (1 + ebufn.HAND_TOLERANCE)


def test_short_circuit_is_a_small_share_of_the_energy(typical):
    _, bench, short = typical
    measured = bench["energy_rise_pJ"] + bench["energy_fall_pJ"]
    assert all(value > 0 for value in short.values())
    assert sum(short.values()) < 0.1 * measured


def test_hand_check_takes_the_tolerance_and_refuses_a_factor_of_two():
    hand, tolerance = 0.176, ebufn.HAND_TOLERANCE
    assert ebufn.hand_agrees(hand * (1 + tolerance) * 0.999, hand)
    assert not ebufn.hand_agrees(hand * (1 + tolerance) * 1.001, hand)
    assert ebufn.hand_agrees(hand * (1 - tolerance) * 1.001, hand)
    assert not ebufn.hand_agrees(hand * (1 - tolerance) * 0.999, hand)
    assert not ebufn.hand_agrees(2 * hand, hand)
    assert not ebufn.hand_agrees(hand / 2, hand)
    with pytest.raises(KumoError):
        ebufn.hand_agrees(hand, 0.0)


def test_hand_energy_is_vpwr_squared_times_the_sum():
    assert ebufn.hand_energy_pJ(1.8, {"PAD": 10.0, "pg": 20.0}) == pytest.approx(3.24 * 30e-3)
    with pytest.raises(KumoError):
        ebufn.hand_energy_pJ(1.8, {})


# NETLISTS
def _netlist(path, ports=KIT_PORTS, body=""):
    path.write_text(f"* test\n.subckt {ebufn.KIT} {ports}\n{body}.ends {ebufn.KIT}\n")
    return path


KIT_STACK = ("X0 Z g s VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15\n"
             "X1 s TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15\n"
             "X2 n TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=5 l=0.15\n")


def test_kit_dut_maps_each_port_and_takes_the_window_of_its_stack(tmp_path):
    netlist = _netlist(tmp_path / "kit.spice", body=KIT_STACK)
    ours = cell_setup(ebufn.OURS, _driver_sizes())
    device = ebufn.kit_dut(netlist, ours)
    assert device.nets == ("A", "OE", "VGND", "VGND", "VPWR", "VPWR", "PAD")
    assert device.active_low and device.enable == "OE"
    # 2 um over 2 um in series is 1 um, and the enable's pfet off the stack does not count
    assert ebufn.kit_pull_up_um(netlist) == pytest.approx(1.0)
    assert device.window_ns == pytest.approx(ours.fixed_ns + 5 * 20.0 * spec.PAD_LOAD_PF)


def test_missing_netlists_are_refused_by_path(tmp_path):
    missing = tmp_path / "none.spice"
    for read in (ebufn.node_capacitances_fF, ebufn.devices, ebufn.kit_pull_up_um):
        with pytest.raises(KumoError, match="none.spice: no such netlist"):
            read(missing)
    with pytest.raises(KumoError, match="no such netlist"):
        _read_kit(missing)


def _read_kit(netlist):
    ebufn.node_capacitances_fF(netlist)
    return ebufn.kit_dut(netlist, cell_setup(ebufn.OURS, _driver_sizes()))


@pytest.mark.parametrize("ports, body, named", [
    ("A TE_B VGND VNB VPB VPWR", KIT_STACK, "not A TE_B"),
    (KIT_PORTS + " EXTRA", KIT_STACK, "not A TE_B"),
    (KIT_PORTS, KIT_STACK + "Cw0 Z VGND 1.2e-1x\n", "'1.2e-1x' is not a number"),
    (KIT_PORTS, KIT_STACK + "Cw0 Z VGND\n", "is no capacitor"),
    (KIT_PORTS, KIT_STACK.replace("w=5 ", ""), "X2 lacks w"),
    (KIT_PORTS, KIT_STACK.replace("w=5 ", "w=nan "), "not finite"),
    (KIT_PORTS, "", "holds no transistor"),
    (KIT_PORTS, KIT_STACK.replace("TE_B", "TE"), "none gated by TE_B"),
])
def test_garbled_kit_netlists_are_refused(tmp_path, ports, body, named):
    netlist = _netlist(tmp_path / "kit.spice", ports, body)
    with pytest.raises(KumoError, match=named):
        _read_kit(netlist)


def test_netlist_without_the_subckt_is_refused(tmp_path):
    netlist = tmp_path / "kit.spice"
    netlist.write_text("* nothing\n" + KIT_STACK)
    with pytest.raises(KumoError, match="exactly one .subckt"):
        ebufn.subckt_ports(netlist, ebufn.KIT)


def test_hand_figures_refuse_a_model_they_have_no_constants_for(tmp_path):
    body = "X0 pg A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15\n"
    with pytest.raises(KumoError, match="nfet_01v8_lvt"):
        ebufn.node_capacitances_fF(_netlist(tmp_path / "lvt.spice", body=body))


def test_node_capacitance_sums_wires_gates_overlaps_and_junctions(tmp_path):
    body = ("X0 PAD pg__a_1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0 pd=0 as=0 ps=0 w=1 l=0.15\n"
            "X1 pg A VGND VGND sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=0 ps=0 w=1 l=0.15\n"
            "Cw0 pg__a_2 VGND 1e-15\n")
    found = ebufn.node_capacitances_fF(_netlist(tmp_path / "pg.spice", body=body), ("pg",))["pg"]
    gate = ebufn.EPSILON_OX / ebufn.OXIDE_UM["pfet"] * 0.15 + 2 * ebufn.OVERLAP_FF_PER_UM["pfet"]
    drain = ebufn.OVERLAP_FF_PER_UM["nfet"] + ebufn.JUNCTION_FF_PER_UM2["nfet"] + 2 * ebufn.SIDEWALL_FF_PER_UM["nfet"]
    assert found == pytest.approx(1.0 + gate + drain)


# LEF, LIBERTY AND LOG
def test_area_is_read_from_the_cells_own_macro(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text(f"MACRO other\n  SIZE 1.0 BY 2.72 ;\nEND other\nMACRO {ebufn.KIT}\n  CLASS CORE ;\n"
                   f"  SIZE 9.66 BY 2.72 ;\nEND {ebufn.KIT}\n")
    assert area_um2(lef, ebufn.KIT) == pytest.approx(9.66 * 2.72)
    lef.write_text(f"MACRO {ebufn.KIT}\n  CLASS CORE ;\nEND {ebufn.KIT}\nMACRO x\n  SIZE 1.0 BY 2.72 ;\nEND x\n")
    with pytest.raises(KumoError, match="no SIZE in MACRO"):
        area_um2(lef, ebufn.KIT)
    lef.write_text("MACRO other\n  SIZE 1.0 BY 2.72 ;\nEND other\n")
    with pytest.raises(KumoError, match="no MACRO"):
        area_um2(lef, ebufn.KIT)
    with pytest.raises(KumoError, match="no such LEF"):
        area_um2(tmp_path / "none.lef", ebufn.KIT)


def test_kit_area_from_the_pdk():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert area_um2(Path(os.environ["PDK_ROOT"]) / ebufn.KIT_LEF, ebufn.KIT) == pytest.approx(26.2752)


def test_pad_capacitance_from_liberty(tmp_path):
    assert 5 < ebufn.pad_capacitance_fF(LIBERTY) < 50
    with pytest.raises(KumoError, match="no such Liberty file"):
        ebufn.pad_capacitance_fF(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library (x) { cell ("ku_txoe_8") { pin ("PAD") { direction : inout; } } }\n')
    with pytest.raises(KumoError, match="PAD has no capacitance"):
        ebufn.pad_capacitance_fF(garbled)


# TABLES
def test_ratio_refuses_figures_that_are_not_positive():
    assert ebufn.ratio(3.0, 6.0) == "0.500"
    assert ebufn.ratio(1626.0, 764.5) == "2.13"
    assert ebufn.ratio(1.0, 0.0) == ebufn.NO_RATIO
    assert ebufn.ratio(-0.1, 0.2) == ebufn.NO_RATIO


def test_comparison_table_holds_every_figure_and_names_refused_ratios():
    columns = ("kit", "c", "rc")
    delay_corners = [("tt", None, ""), ("hot", None, "")]
    sleep_corners = [("tt", None, "")]
    delay = {"rise_ns": 2.0, "fall_ns": 1.0, "energy_rise_pJ": 0.1, "energy_fall_pJ": 0.2}
    figures = {("delay", column, corner): dict(delay) for column in columns for corner in ("tt", "hot")}
    figures.update({("sleep", column, "tt"): {"sleep_leakage_pA": 10.0} for column in columns})
    figures["delay", "kit", "hot"]["energy_fall_pJ"] = -0.01
    header, rows, refused = ebufn.comparison_rows(columns, delay_corners, sleep_corners,
                                                  {"kit": 26.0, "c": 52.0, "rc": 52.0}, figures)
    assert header == ["figure", "kit", "c", "c / kit", "rc", "rc / kit"]
    assert len(rows) == 1 + 4 * len(delay_corners) + len(sleep_corners)
    assert rows[0] == ["area (um2)", "26.00", "52.00", "2.00", "52.00", "2.00"]
    assert refused == ["energy of A falling, hot (pJ) of c", "energy of A falling, hot (pJ) of rc"]
    table = ebufn.list_table("t", header, rows)
    assert table.splitlines()[:4] == [".. list-table:: t", "   :header-rows: 1", "", "   * - figure"]
    with pytest.raises(KumoError, match="a row of 2 cells under 6 columns"):
        ebufn.list_table("t", header, [["a", "b"]])


def test_study_refuses_a_missing_netlist_before_any_run(tmp_path, capsys):
    status = ebufn.main(["--netlists", str(tmp_path), "--work", str(tmp_path / "run")])
    assert status == 1
    assert "signoff extract signoff/ebufn.toml" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_drivers_are_taken_weakest_first_in_either_order():
    driver = {"family": "txoe"}
    for names in (("ku_txoe_16", "ku_txoe_4", "ku_txoe_8"), ("ku_txoe_4", "ku_txoe_8", "ku_txoe_16")):
        found = ebufn.drivers_of({**{name: driver for name in names}, "ku_rxen_1": {"family": "rxen"}})
        assert found == ["ku_txoe_4", "ku_txoe_8", "ku_txoe_16"]
    with pytest.raises(KumoError, match="holds no driver"):
        ebufn.drivers_of({"ku_rxen_1": {"family": "rxen"}})


def test_summary_has_one_row_for_each_driver_over_the_kit():
    columns = {("ku_txoe_4", "rc"): "four", ("ku_txoe_8", "rc"): "eight"}
    delay = {"rise_ns": 4.0, "fall_ns": 2.0, "energy_rise_pJ": 0.1, "energy_fall_pJ": 0.2}
    figures = {}
    for column, scale in (("kit", 1.0), ("four", 2.0), ("eight", 0.5)):
        for corner in (ebufn.TYPICAL, ebufn.SLOW, ebufn.HOT_SLOW):
            figures["delay", column, corner] = {key: value * scale for key, value in delay.items()}
        figures["sleep", column, ebufn.FAST] = {"sleep_leakage_pA": 100.0 * scale}
    areas = {"kit": 26.0, "four": 39.0, "eight": 52.0}
    header, rows = ebufn.summary_rows(["ku_txoe_4", "ku_txoe_8"], columns, "kit", areas, figures)
    assert len(header) == 8
    assert rows == [["ku_txoe_4", "1.50", "2.00", "2.00", "2.00", "2.00", "2.00", "2.00"],
                    ["ku_txoe_8", "2.00", "0.500", "0.500", "0.500", "0.500", "0.500", "0.500"]]
