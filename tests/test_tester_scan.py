# =============================================================================
# test_tester_scan.py    known answers for the tester's trim scan
# =============================================================================

from pathlib import Path

import pytest

import tester_scan

CASES = Path(__file__).resolve().parent / "cases"


def test_decode_count_bits_in_order():
    assert tester_scan.decode_count([0, 1.8, 1.8, 0, 0, 0, 0], 1.8) == 6
    assert tester_scan.decode_count([1.8, 0, 0, 0, 0, 0, 1.8], 1.8) == 65


def test_decode_count_follows_the_supply():
    assert tester_scan.decode_count([1.62, 0, 0, 1.6, 0, 0, 0], 1.62) == 9


@pytest.mark.parametrize("levels", [[0.9, 0, 0, 0, 0, 0, 0], [0, 0, None, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0]])
def test_decode_count_refuses_a_bad_reading(levels):
    with pytest.raises(ValueError):
        tester_scan.decode_count(levels, 1.8)


def test_scan_code_first_to_reach_half():
    assert tester_scan.scan_code({40: 0, 39: 0, 38: 3, 37: 4}, half=4) == 37
    assert tester_scan.scan_code({40: 0, 39: 8}, half=4) == 39


def test_scan_code_order_of_the_dict_does_not_matter():
    assert tester_scan.scan_code({37: 8, 38: 0, 39: 0}, half=4) == 37
    assert tester_scan.scan_code({39: 0, 38: 0, 37: 8}, half=4) == 37


def test_scan_code_none_reached():
    assert tester_scan.scan_code({2: 0, 1: 1, 0: 3}, half=4) == tester_scan.NO_CODE


@pytest.mark.parametrize("counts", [{}, {40: 4, 39: 8}, {40: 0, 38: 8}])
def test_scan_code_refuses_a_bad_scan(counts):
    with pytest.raises(ValueError):
        tester_scan.scan_code(counts, half=4)


def test_code_difference():
    assert tester_scan.code_difference(36, 37) == 1
    assert tester_scan.code_difference(38, 36) == 2
    assert tester_scan.code_difference(tester_scan.NO_CODE, 0) == tester_scan.CODES


def test_scan_deck_pulses_at_the_setting():
    deck = tester_scan.scan_deck(41, counter="/x/strobe_counter.spice")
    assert ".param code=41" in deck
    assert deck.count("crrc(time-") == tester_scan.PULSES
    assert "{threshold_mv*1m}*(0 + crrc(time-0.5u)" in deck
    assert f"meas tran bit6 find v(c6) at={tester_scan.READ_US:g}u" in deck
    last = tester_scan.FIRST_PULSE_US + (tester_scan.PULSES - 1) * tester_scan.SPACING_US
    assert tester_scan.READ_US - last >= 0.25


def test_kit_cells_and_missing_cells():
    counter = CASES / "tester_scan_counter.spice"
    assert tester_scan.kit_cells(counter) == {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__xnor2_1"}
    assert tester_scan.missing_cells(counter, CASES / "netlist_cells.spice") == ["sky130_fd_sc_hd__xnor2_1"]


def test_hit_pulses_known_answer(tmp_path):
    path = tmp_path / "scan_hit.txt"
    path.write_text("0 0 0.9\n1e-9 1.8 0.9\n2e-9 0 0.9\n3e-9 1.8 0.9\n4e-9 1.8 0.9\n")
    assert tester_scan.hit_pulses(path) == 2


@pytest.mark.parametrize("text", ["", "0 0 0.9\n", "0 0 0.9\n1e-9 1.8\n", "0 0 0.9\n1e-9 high 0.9\n"])
def test_hit_pulses_refuses_a_bad_file(tmp_path, text):
    path = tmp_path / "scan_hit.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        tester_scan.hit_pulses(path)
