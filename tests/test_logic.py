import pytest

from logic import BENCH_CASES, RESET_CASES, LogicError, figures

FINISH = "- tests/logic/rq_seq_bench.sv:306: Verilog $finish"


def bench_output(failed=(), failures=None):
    lines = [f"case {name}: fail (ready at edge 86, not 88)" if name in failed else f"case {name}: pass"
             for name in BENCH_CASES]
    count = len(failed) if failures is None else failures
    return "\n".join(lines + ["logic.ready_margin_tt_us = 66.50", "logic.ready_margin_slowest_us = 39.50",
                              f"logic.failures = {count}", FINISH])


RESET = "".join(f"case {name}: pass\n" for name in RESET_CASES) + "logic.reset_samples = 2400\nlogic.reset_unknowns = 0\n"


# KNOWN OUTPUT
def test_clean_output():
    lines = figures(bench_output(), RESET)
    assert lines[-2:] == ["failures = 0", "reset_unknowns = 0"]


def test_failed_cases_counted():
    lines = figures(bench_output(failed=("second_wake", "short_en_pulse")),
                    RESET.replace("power_up_en_low_without_reset: pass", "power_up_en_low_without_reset: fail "
                                  "(READY in cycle -1, not 88)").replace("= 0", "= 1129"))
    assert "case second_wake: fail (ready at edge 86, not 88)" in lines
    assert "case power_up_en_low_without_reset: fail (READY in cycle -1, not 88)" in lines
    assert lines[-2:] == ["failures = 3", "reset_unknowns = 1129"]


def test_missing_power_up_case_fails():
    with pytest.raises(LogicError, match="power_up_en_high_in_reset"):
        figures(bench_output(), RESET.replace("case power_up_en_high_in_reset: pass\n", ""))


# GARBLED OUTPUT
def test_unknown_line_fails():
    with pytest.raises(LogicError, match="not understood"):
        figures(bench_output() + "\n%Error: something", RESET)


def test_missing_case_fails():
    with pytest.raises(LogicError, match="missing"):
        figures(bench_output().replace("case first_wake: pass\n", ""), RESET)


def test_count_disagreeing_with_cases_fails():
    with pytest.raises(LogicError, match="counts"):
        figures(bench_output(failed=("first_wake",), failures=0), RESET)


def test_missing_figure_fails():
    with pytest.raises(LogicError, match="reset_unknowns"):
        figures(bench_output(), RESET.replace("logic.reset_unknowns = 0\n", ""))


def test_margins_printed_as_figures():
    lines = figures(bench_output(), RESET)
    assert "ready_margin_tt_us = 66.50" in lines
    assert "ready_margin_slowest_us = 39.50" in lines


def test_missing_margin_fails():
    with pytest.raises(LogicError, match="ready_margin_slowest_us"):
        figures(bench_output().replace("logic.ready_margin_slowest_us = 39.50\n", ""), RESET)
