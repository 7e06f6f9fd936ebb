# ============================================================================
# test_tia_array.py : matching rules of the drawn input array
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import tia_array  # noqa: E402
from tia_array import DRAIN, DUMMY, gate  # noqa: E402


def test_every_twin_has_the_same_fingers_turns_and_edges():
    for name, p, n in tia_array.twins(tia_array.array_items()):
        assert p[0] == n[0], name
        assert p[2] == n[2], name
        assert p[3] == n[3], name


def test_widths_follow_the_code_weights():
    table = tia_array.devices(tia_array.array_items())
    assert table["INP"][0] == table["INN"][0] == 13
    assert [table[f"gate_p{k}"][0] for k in range(2, 6)] == [1, 2, 4, 8]
    assert table["gate_p0"][0] == table["gate_p1"][0] == 1


def test_even_devices_are_centred_and_singles_lie_close():
    table = tia_array.devices(tia_array.array_items())
    for k in (3, 4, 5):
        assert table[f"gate_p{k}"][1] == pytest.approx(0.0, abs=1e-9)
        assert table[f"gate_n{k}"][1] == pytest.approx(0.0, abs=1e-9)
    for k in (0, 1, 2):
        assert abs(table[f"gate_p{k}"][1] - table[f"gate_n{k}"][1]) < 6.0


def test_no_segment_at_an_island_edge():
    found, _ = tia_array.fingers(tia_array.array_items())
    edges = {g for g, _, _, _, edge in found if edge}
    assert edges <= {"tail", "INP", "INN", "gate_p0", "gate_n0", "gate_p1", "gate_n1"}


def test_two_dummies_at_each_end():
    assert tia_array.end_dummies(tia_array.array_items()) == (2, 2)


def test_centroid_and_turns_of_a_known_row():
    # p finger with its drain on the right at x = 0.79 um, n finger with its
    # drain on the left at x = 2.67 um, axis at 1.73 um
    items = [("i", "plvt", 56, 1, ["tail", gate("p", "5"), DRAIN["p"]]),
             ("i", "plvt", 56, 1, [DRAIN["n"], gate("n", "5"), "tail"])]
    table = tia_array.devices(items)
    gap = tia_array.SD * 2 + 1 + tia_array.GAP
    assert table["gate_p5"] == (1, pytest.approx(-gap / 2), 1, 1)
    assert table["gate_n5"] == (1, pytest.approx(gap / 2), -1, 1)
    assert tia_array.devices(items[::-1])["gate_p5"][1] == pytest.approx(gap / 2)


def test_a_twin_turned_the_other_way_is_seen():
    items = tia_array.array_items()
    flipped = [("i", "plvt", 14, 1, [DRAIN["p"], gate("p", "0"), "tail"])
               if item[0] == "i" and gate("p", "0") in item[4] else item for item in items]
    pairs = {name: (p, n) for name, p, n in tia_array.twins(flipped)}
    assert pairs["bit 0"][0][2] != pairs["bit 0"][1][2]
    assert tia_array.end_dummies([("i", "plvt", 56, 1, ["tail"] + DUMMY + ["INP", "fold_n"])]) == (1, 0)


def test_missing_twin_fails():
    items = [item for item in tia_array.array_items()
             if not (item[0] == "i" and gate("n", "0") in item[4])]
    with pytest.raises(ValueError, match="gate_n0"):
        tia_array.twins(items)
