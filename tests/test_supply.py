import pytest

from supply import (ANALOG, LOGIC, analog_body, averages, check_timeline, combine, logic_body, need, pwl,
                    ready_times)


def test_worst_power_down_state_in_any_order():
    # analog and logic: en low, reset, active, after the ping (nA), charge (pC)
    first = combine([2.0, 5.0, 17000.0, 3.0, 40.0], [10.0, 1.0, 300.0, 1.0, 0.5])
    second = combine([5.0, 2.0, 17000.0, 3.0, 40.0], [1.0, 10.0, 300.0, 1.0, 0.5])
    third = combine([2.0, 3.0, 17000.0, 5.0, 40.0], [1.0, 1.0, 300.0, 10.0, 0.5])
    assert first["pd_na"] == pytest.approx(12.0)
    assert second["pd_na"] == pytest.approx(12.0)
    assert third["pd_na"] == pytest.approx(15.0)
    assert first["pd_en_low_na"] == pytest.approx(12.0)
    assert first["pd_reset_na"] == pytest.approx(6.0)
    assert third["pd_after_ping_na"] == pytest.approx(15.0)
    assert third["logic_after_ping_na"] == pytest.approx(10.0)


def test_logic_share_is_added_and_scaled():
    figures = combine([1.5, 1.5, 17690.0, 1.6, 12.0], [20.0, 25.0, 310.0, 22.0, 0.25])
    assert figures["pd_na"] == pytest.approx(26.5)
    assert figures["active_ua"] == pytest.approx(18.0)
    assert figures["logic_active_ua"] == pytest.approx(0.31)
    assert figures["ping_charge_pc"] == pytest.approx(12.25)


def test_missing_figure_fails():
    with pytest.raises(RuntimeError, match="reset_na"):
        need({"en_low_na": 1.0, "active_na": 2.0}, ["en_low_na", "reset_na", "active_na"], "supply_analog")


def test_clock_edges_have_points_every_nanosecond():
    body = logic_body(1.8)
    clock = next(line for line in body.splitlines() if line.startswith("vclk"))
    assert "501n 0.18" in clock and "510n 1.8" in clock
    assert "1001n 1.62" in clock and "1010n 0" in clock
    assert clock.endswith("1500n 0) r=500n")


def test_pin_edges_are_ten_nanoseconds():
    assert pwl(1.8, (False, [45e-6])) == "pwl(0 0 45u 0 45.01u 1.8)"
    assert pwl(1.8, (True, [44e-6, 90e-6])) == "pwl(0 1.8 44u 1.8 44.01u 0 90u 0 90.01u 1.8)"


def test_windows_hold_their_states():
    check_timeline(ANALOG)
    check_timeline(LOGIC)
    swapped = dict(LOGIC, en_low=LOGIC["reset"], reset=LOGIC["en_low"])
    with pytest.raises(ValueError, match="en_low"):
        check_timeline(swapped)
    across_edge = dict(LOGIC, en_low=(5e-6, 16e-6))
    with pytest.raises(ValueError, match="en_low"):
        check_timeline(across_edge)
    before_wake = dict(ANALOG, active=(50e-6, 60e-6))
    with pytest.raises(ValueError, match="active"):
        check_timeline(before_wake)
    after_ping_early = dict(LOGIC, after_ping=(125e-6, 129e-6))
    with pytest.raises(ValueError, match="after_ping"):
        check_timeline(after_ping_early)
    after_ping_before_active = dict(ANALOG, en=(False, [45e-6, 140e-6, 150e-6]), after_ping=(141e-6, 149e-6))
    with pytest.raises(ValueError, match="after_ping"):
        check_timeline(after_ping_before_active)


def test_wakes_at_the_same_clock_phase():
    # Both clocks fall at every whole microsecond, so a wake there sees the same phase.
    for timeline in (ANALOG, LOGIC):
        assert timeline["wake"] * 1e6 == pytest.approx(round(timeline["wake"] * 1e6), abs=1e-9)
    assert "pulse(0 1.8 0.5u 10n 10n 490n 1u 180)" in analog_body(1.8)
    # the analog clock's last pulse comes after READY, about 88.5 us after its wake
    assert 0.5e-6 + (ANALOG["clock_pulses"] - 1) * 1e-6 > ANALOG["wake"] + 89e-6


def test_window_means_in_the_deck():
    lines = averages("i(vlogic)", "logic_na", LOGIC).splitlines()
    assert "meas tran en_low avg i(vlogic) from=5e-06 to=1.4e-05" in lines
    assert "meas tran active avg i(vlogic) from=0.00012 to=0.00013" in lines
    assert "let reset_logic_na = -reset*1e9" in lines
    assert "meas tran after_ping avg i(vlogic) from=0.000151 to=0.00016" in lines
    assert "meas tran ping_charge integ i(vlogic) from=0.000131 to=0.000151" in lines
    assert "let ping_charge_logic_pc = -ping_charge*1e12" in lines


def test_ready_is_taken_from_each_wake():
    first = ready_times(178.51, 118.5)
    assert first["ready_us"] == pytest.approx(88.51)
    assert first["logic_ready_us"] == pytest.approx(88.5)
    assert first["ready_gap_us"] == pytest.approx(0.01)
    second = ready_times(178.5, 118.51)
    assert second["ready_gap_us"] == pytest.approx(0.01)
    # a cell count one cycle long
    assert ready_times(178.5, 119.5)["ready_gap_us"] == pytest.approx(1.0)


def test_ready_outside_its_run_fails():
    with pytest.raises(RuntimeError, match="121"):
        ready_times(178.5, 121.0)
    with pytest.raises(RuntimeError, match="80"):
        ready_times(80.0, 118.5)
