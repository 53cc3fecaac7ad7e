import pytest

from supply import combine, logic_body, need


def test_worse_power_down_state_either_order():
    # analog and logic currents in nA: en low, reset, active
    first = combine([2.0, 5.0, 17000.0], [10.0, 1.0, 300.0])
    second = combine([5.0, 2.0, 17000.0], [1.0, 10.0, 300.0])
    assert first["pd_na"] == pytest.approx(12.0)
    assert second["pd_na"] == pytest.approx(12.0)
    assert first["pd_en_low_na"] == pytest.approx(12.0)
    assert first["pd_reset_na"] == pytest.approx(6.0)


def test_logic_share_is_added_and_scaled():
    figures = combine([1.5, 1.5, 17690.0], [20.0, 25.0, 310.0])
    assert figures["pd_na"] == pytest.approx(26.5)
    assert figures["active_ua"] == pytest.approx(18.0)
    assert figures["logic_active_ua"] == pytest.approx(0.31)


def test_missing_figure_fails():
    with pytest.raises(RuntimeError, match="reset_na"):
        need({"en_low_na": 1.0, "active_na": 2.0}, ["en_low_na", "reset_na", "active_na"], "supply_analog")


def test_clock_edges_have_points_every_nanosecond():
    body = logic_body(1.8)
    clock = next(line for line in body.splitlines() if line.startswith("vclk"))
    assert "501n 0.18" in clock and "510n 1.8" in clock
    assert "1001n 1.62" in clock and "1010n 0" in clock
    assert clock.endswith("1500n 0) r=500n")
