import pytest

from measure import bisect_code
from trim import pick_from_visits, read_visits, search_control

CURVE = {code: 29e3 + 700.0 * code for code in range(32)}


def search_log(visits):
    lines = ["peak = 1.7e-01 at= 2.9e+04", "low = 2.5e+04"]
    for code, f0 in visits:
        lines += [f"visit_code = {code:.6e}", "high = 3.3e+04", f"visit_f0 = {f0:.10e}"]
    return "\n".join(lines) + "\n"


def bisected(target):
    return list(bisect_code(CURVE.__getitem__, target)[1].items())


# VISITS
def test_read_visits_in_order():
    assert read_visits(search_log([(16, 40.1e3), (8, 35e3)])) == [(16, 40.1e3), (8, 35e3)]


def test_read_visits_code_without_f0_fails():
    text = search_log([(16, 40.1e3)]) + "visit_code = 8\n"
    with pytest.raises(ValueError):
        read_visits(text)
    with pytest.raises(ValueError):
        read_visits("visit_code = 16\nvisit_code = 8\nvisit_f0 = 3.5e4\n")


def test_read_visits_garbled_fails():
    for text in ("", "visit_f0 = 4e4\n", "visit_code = 16.5\nvisit_f0 = 4e4\n",
                 "visit_code = 32\nvisit_f0 = 4e4\n", "visit_code = 16\nvisit_f0 = abc\n"):
        with pytest.raises(ValueError):
            read_visits(text)


# PICK
def test_pick_from_visits_matches_the_bisection():
    target = 40.2e3
    code, measured = pick_from_visits(read_visits(search_log(bisected(target))), target)
    assert code == 16
    assert measured[16] == pytest.approx(40.2e3)


def test_pick_from_visits_other_order_fails():
    visits = bisected(40.2e3)
    with pytest.raises(ValueError):
        pick_from_visits(visits[1:] + visits[:1], 40.2e3)


def test_pick_from_visits_missing_code_fails():
    with pytest.raises(ValueError):
        pick_from_visits(bisected(40.2e3)[:-1], 40.2e3)


def test_pick_from_visits_repeated_code_fails():
    visits = bisected(40.2e3)
    with pytest.raises(ValueError):
        pick_from_visits(visits + visits[-1:], 40.2e3)


# CONTROL TEXT
def test_search_control_sets_every_bit_and_compares_with_the_target():
    text = search_control(40e3, 1.8)
    for bit in range(5):
        assert f"alter vtrim{bit} dc = $&level" in text
    assert "floor(visit_code / 16) - 2 * floor(visit_code / 32)" in text
    assert "if visit_f0 <= 40000\n" in text
    assert text.count("ac dec 400 4k 400k") == 5
