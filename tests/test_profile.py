import pytest

from conftest import ROOT
from kumo import sizes, spice
from kumo.char import deck as decks
from kumo.char import netlist, profile
from kumo.char.setup import setup as cell_setup
from kumo.errors import KumoError

TT = spice.corners()["tt_025C_1v80"]


# LARGEST CHANGE
@pytest.mark.parametrize("first, second", [(1.0, 1.5), (1.5, 1.0)], ids=["rise", "fall"])
def test_largest_change_in_either_order(first, second):
    reference = [{"delay_a": 1.0}, {"delay_a": 2.0}]
    other = [{"delay_a": first}, {"delay_a": 2.0 + second - 1.0}]
    assert profile.largest_change(reference, other, ["delay_a"], False) == pytest.approx(0.5)


def test_largest_change_as_a_share():
    reference = [{"energy_a": 2.0}, {"energy_a": 4.0}]
    other = [{"energy_a": 2.2}, {"energy_a": 4.1}]
    assert profile.largest_change(reference, other, ["energy_a"], True) == pytest.approx(0.1)


def test_largest_change_refuses_unequal_or_empty_lists():
    with pytest.raises(KumoError, match="cannot be compared"):
        profile.largest_change([{"delay_a": 1.0}], [], ["delay_a"], False)
    with pytest.raises(KumoError, match="cannot be compared"):
        profile.largest_change([], [], ["delay_a"], False)


def test_largest_change_refuses_a_share_of_zero():
    with pytest.raises(KumoError, match="is 0"):
        profile.largest_change([{"energy_a": 0.0}], [{"energy_a": 1.0}], ["energy_a"], True)


# SOLVER OF A SESSION
def deck_lines(klu):
    cell = "ku_txoe_8"
    setup = cell_setup(cell, sizes.load(ROOT / "sizes.toml")[cell])
    text = decks.Deck(cell, setup, TT, klu).text("/nowhere.spice", decks.points(setup))
    return text.splitlines()


def test_klu_comes_after_the_leakage_points_once():
    lines = deck_lines(True)
    assert lines.count("option klu") == 1
    switch = lines.index("option klu")
    leakage = [i for i, line in enumerate(lines) if line.startswith("* point") and "leakage" in line]
    first_transient = next(i for i, line in enumerate(lines) if line.startswith("* point") and "leakage" not in line)
    assert max(leakage) < switch < first_transient


def test_sparse_deck_names_no_solver():
    assert not any("klu" in line for line in deck_lines(False))


@pytest.mark.parametrize("count, klu", [(decks.KLU_RESISTORS - 1, False), (decks.KLU_RESISTORS, True)])
def test_resistor_count_just_below_and_at_the_threshold(tmp_path, count, klu):
    path = tmp_path / "cell.spice"
    cards = [f"{'R' if n % 2 else 'r'}{n} a{n} a{n + 1} 1" for n in range(count)]  # either case is a resistor
    path.write_text(".subckt cell a b\n" + "\n".join(cards) + "\nC1 a b 1f\n.ends\n")
    assert (netlist.resistors(path) >= decks.KLU_RESISTORS) == klu


# ABSTOL OF THE HELD STATES
def abstol_at_each_analysis(lines):
    """[(analysis line, abstol in force)] through the deck, from ngspice's default."""
    abstol, found = decks.DEFAULT_ABSTOL, []
    for line in lines:
        for word in line.split():
            if word.startswith("abstol="):
                abstol = float(word.split("=")[1])
        if line == "op" or line.startswith("tran "):
            found.append((line, abstol))
    return found


def test_only_the_held_operating_points_run_at_the_tight_abstol():
    lines = deck_lines(False)
    analyses = abstol_at_each_analysis(lines)
    held = [abstol for line, abstol in analyses if abstol == decks.HELD_ABSTOL]
    assert all(line == "op" for line, abstol in analyses if abstol == decks.HELD_ABSTOL)
    # ku_txoe_8 has two states with OE low, each held at 0 and at VPWR
    assert len(held) == 4
    assert all(abstol == decks.DEFAULT_ABSTOL for line, abstol in analyses if line.startswith("tran "))
    assert analyses[-1][1] == decks.DEFAULT_ABSTOL


def test_a_cell_without_a_three_state_output_keeps_the_default_abstol():
    cell = "ku_inv_4"
    setup = cell_setup(cell, sizes.load(ROOT / "sizes.toml")[cell])
    lines = decks.Deck(cell, setup, TT, False).text("/nowhere.spice", decks.points(setup)).splitlines()
    assert {abstol for _, abstol in abstol_at_each_analysis(lines)} == {decks.DEFAULT_ABSTOL}
