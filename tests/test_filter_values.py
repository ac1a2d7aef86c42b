# ============================================================================
# test_filter_values.py    Filter values read from the netlist
# ============================================================================

import pytest

from model.filter_values import filter_values


def test_values_and_their_spread():
    nominal = filter_values()
    slow = filter_values(1.15, 0.85)
    assert nominal["cz"] / nominal["cp"] == pytest.approx(15, rel=0.01)
    assert slow["rz"] == pytest.approx(1.15 * nominal["rz"])
    assert slow["cz"] == pytest.approx(0.85 * nominal["cz"])
    assert slow["cp"] == pytest.approx(0.85 * nominal["cp"])


def test_netlist_without_a_value_raises(tmp_path):
    path = tmp_path / "pll_filter.sp"
    path.write_text(".subckt pll_filter vdd vss vctrl\nRz vctrl zmid {9.9k*r_scale}\n.ends\n")
    with pytest.raises(ValueError):
        filter_values(path=path)
