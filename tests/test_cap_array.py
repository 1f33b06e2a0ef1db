import numpy as np
import pytest

from domino.primitives import cap_array
from domino.tech import TechError

BINARY = [("6", 64), ("5", 32), ("4", 16), ("3", 8), ("2", 4), ("1", 2), ("0", 1), ("L", 1)]


def refused(tmp_path, match, *args):
    path = tmp_path / "array.gds"
    with pytest.raises(TechError, match=match):
        cap_array.write_array(path, *args)
    assert not path.exists()


def test_binary_groups_are_centred():
    layout = cap_array.plan(4.0, BINARY, 8, 16)
    centre = np.array([3.5, 7.5])
    for name, count in BINARY:
        assert layout.count(name) == count
        assert np.hypot(*(layout.centroid(name) - centre)) <= 1.0
    for name in ("6", "5", "4"):
        assert np.allclose(layout.centroid(name), centre)


def test_small_array_writes(tmp_path):
    path = cap_array.write_array(tmp_path / "small.gds", 2.0, [("1", 4), ("0", 2), ("L", 2)], 2, 4)
    assert path.stat().st_size > 0


def test_unit_below_cap2m_1(tmp_path):
    refused(tmp_path, r"cap2m\.1", 0.995, BINARY, 8, 16)


def test_unit_at_cap2m_1_is_drawn(tmp_path):
    cap_array.write_array(tmp_path / "least.gds", 1.0, [("1", 2), ("0", 1), ("L", 1)], 2, 2)


def test_groups_that_do_not_fit(tmp_path):
    refused(tmp_path, "do not fit", 4.0, BINARY, 8, 15)
    refused(tmp_path, "do not fit", 4.0, BINARY + [("X", 2)], 8, 16)


def test_count_that_breaks_the_centroid(tmp_path):
    # Six single units: the third pair of centre sites is 1.58 sites from the centre.
    singles = [(name, 1) for name in "abcdef"]
    refused(tmp_path, "centroid", 4.0, [("6", 64), ("5", 32), ("4", 16), ("3", 8), ("2", 2)] + singles, 8, 16)


def test_four_single_units_stay_centred():
    singles = [(name, 1) for name in "abcd"]
    cap_array.plan(4.0, [("6", 64), ("5", 32), ("4", 16), ("3", 8), ("2", 4)] + singles, 8, 16)


def test_too_many_groups_in_one_column(tmp_path):
    groups = [(str(index), 2) for index in range(8)]
    refused(tmp_path, "met3 tracks", 2.0, groups, 8, 2)
