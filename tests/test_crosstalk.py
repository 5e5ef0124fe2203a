"""Crosstalk figures from the held and moving lines, and the side-by-side runs."""

import argparse
import math
from pathlib import Path

import pytest

from measure import crosstalk, parallel, settling

ROOT = Path(__file__).resolve().parent.parent
LSB = crosstalk.LSB
STEP = 1e-9


def times(stop=4.2e-6):
    return [index * STEP for index in range(int(round(stop / STEP)) + 1)]


def bump(edge, height, rise=50e-9, fall=150e-9, level=0.3):
    """A triangle of the given height in volts starting at edge."""
    def value(time):
        if edge <= time < edge + rise:
            return level + height * (time - edge) / rise
        if edge + rise <= time < edge + rise + fall:
            return level + height * (1 - (time - edge - rise) / fall)
        return level
    return value


def step_wave(rise_at=0.2e-6, fall_at=2.2e-6):
    return lambda time: 1.0 if rise_at <= time < fall_at else 0.0


def settling_line(edges, tau=50e-9, low=0.15, high=0.45):
    """First-order steps between low and high at each edge, starting low."""
    def value(time):
        level, target = low, low
        for index, edge in enumerate(edges):
            if time >= edge:
                start = level if index == 0 else target
                target = high if index % 2 == 0 else low
                level = target + (start - target) * math.exp(-(time - edge) / tau)
        return level
    return value


def test_deviation_of_a_known_bump():
    grid = times(1e-6)
    line = [bump(0.2e-6, 3 * LSB)(time) for time in grid]
    peak, recovery = crosstalk.deviation(grid, line, 0.2e-6, 1e-6)
    assert peak == pytest.approx(3 * LSB, rel=1e-3)
    # falls from 3 LSB at 0.25 us to 0 at 0.4 us, so it is back inside 1 LSB at 0.35 us
    assert recovery == pytest.approx(0.15e-6, abs=2e-9)


def test_deviation_keeps_its_sign():
    grid = times(1e-6)
    line = [bump(0.2e-6, -2 * LSB)(time) for time in grid]
    peak, recovery = crosstalk.deviation(grid, line, 0.2e-6, 1e-6)
    assert peak == pytest.approx(-2 * LSB, rel=1e-3)
    assert recovery == pytest.approx(0.05e-6 + 0.075e-6, abs=2e-9)


def test_deviation_inside_the_band_recovers_at_once():
    grid = times(1e-6)
    line = [bump(0.2e-6, 0.5 * LSB)(time) for time in grid]
    peak, recovery = crosstalk.deviation(grid, line, 0.2e-6, 1e-6)
    assert peak == pytest.approx(0.5 * LSB, rel=1e-3)
    assert recovery == 0.0


def test_deviation_still_outside_at_the_end_fails():
    grid = times(1e-6)
    line = [bump(0.2e-6, 3 * LSB, fall=2e-6)(time) for time in grid]
    with pytest.raises(crosstalk.CrosstalkError, match="still"):
        crosstalk.deviation(grid, line, 0.2e-6, 1e-6)


def test_reference_is_the_level_before_the_edge():
    grid = times(1e-6)
    line = [bump(0.2e-6, 3 * LSB, level=0.3 + 10 * LSB)(time) for time in grid]
    peak, _ = crosstalk.deviation(grid, line, 0.2e-6, 1e-6)
    assert peak == pytest.approx(3 * LSB, rel=1e-3)


def test_step_edges_in_order():
    grid = times()
    step = [step_wave()(time) for time in grid]
    rise, fall = crosstalk.step_edges(grid, step)
    assert rise == pytest.approx(0.2e-6, abs=STEP)
    assert fall == pytest.approx(2.2e-6, abs=STEP)


def test_step_without_a_falling_edge_fails():
    grid = times()
    step = [step_wave(fall_at=10e-6)(time) for time in grid]
    with pytest.raises(settling.SettlingError):
        crosstalk.step_edges(grid, step)


def table(line_a, line_b):
    grid = times()
    edges = (0.2e-6, 2.2e-6)
    tap = bump(0.2e-6, 0.02)
    columns = {"time": grid, "vline": [line_a(time) for time in grid], "vlineb": [line_b(time) for time in grid],
               "vstep": [step_wave()(time) for time in grid]}
    for name in crosstalk.TAPS:
        columns[name] = [tap(time) for time in grid]
    return columns, edges


def held_with_bumps(height):
    first, second = bump(0.2e-6, height), bump(2.2e-6, -height / 2)
    return lambda time: first(time) + second(time) - 0.3


@pytest.mark.parametrize("moving", ["a", "b"])
def test_case_reads_the_held_line_and_the_moving_one(moving):
    # the held line bumps 3 LSB at the rising edge and -1.5 LSB at the falling one; the
    # moving line settles with tau 50 ns, 0.3 V to 1 LSB in 50 ns x ln(1024)
    edges = (0.2e-6, 2.2e-6)
    held, moving_line = held_with_bumps(3 * LSB), settling_line(edges)
    columns, _ = table(moving_line, held) if moving == "a" else table(held, moving_line)
    found = crosstalk.case_figures(columns, moving)
    assert found["peak"] == pytest.approx(3.0, rel=1e-3)
    assert found["recovery"] == pytest.approx(0.15e-6, abs=2e-9)
    assert found["settle"] == pytest.approx(50e-9 * math.log(0.3 / LSB), rel=0.02)
    # the taps' triangles: 0.02 V over 200 ns
    assert found["area"] == pytest.approx(0.02 * 200e-9 / 2, rel=1e-2)


def test_case_with_the_lines_swapped_reads_the_other_figure():
    edges = (0.2e-6, 2.2e-6)
    columns, _ = table(settling_line(edges), held_with_bumps(3 * LSB))
    with pytest.raises(crosstalk.CrosstalkError, match="still"):
        # read the wrong way round, the moving line is taken as the held one and never comes back
        crosstalk.case_figures(columns, "b")


def test_case_with_a_missing_column_fails():
    edges = (0.2e-6, 2.2e-6)
    columns, _ = table(settling_line(edges), held_with_bumps(3 * LSB))
    del columns["vt16"]
    with pytest.raises(Exception, match="vt16"):
        crosstalk.case_figures(columns, "a")


def results(worst_case, worst=2.0, other=0.5):
    found = {}
    for case in crosstalk.CASES:
        value = worst if case == worst_case else other
        found[case] = {"peak": -value, "recovery": value * 1e-7, "settle": value * 1e-6, "area": value * 1e-11}
    return found


@pytest.mark.parametrize("worst_case", [crosstalk.CASES[0], crosstalk.CASES[-1]])
def test_figures_take_the_worst_case_whichever_it_is(worst_case):
    found = crosstalk.figures(results(worst_case))
    assert found["xtalk_lsb"] == pytest.approx(2.0)
    assert found["xtalk_recover_us"] == pytest.approx(0.2)
    assert found["tap_area_mvns"] == pytest.approx(20.0)
    name = f"xtalk_{crosstalk.case_name(*worst_case)}_lsb"
    assert found[name] == pytest.approx(-2.0)


def test_settling_is_taken_per_moving_channel():
    found = crosstalk.figures(results(("b", 512)))
    assert found["settle_b_us"] == pytest.approx(2.0)
    assert found["settle_a_us"] == pytest.approx(0.5)
    found = crosstalk.figures(results(("a", 16)))
    assert found["settle_a_us"] == pytest.approx(2.0)
    assert found["settle_b_us"] == pytest.approx(0.5)


def test_figures_without_every_case_fail():
    found = results(("a", 16))
    del found[("b", 1008)]
    with pytest.raises(crosstalk.CrosstalkError, match="b_moves_a1008"):
        crosstalk.figures(found)


def test_case_deck_sets_its_case_and_finds_its_includes():
    deck = parallel.variant(ROOT / "benches" / "crosstalk.sp", crosstalk.CASE_LINE, ".param a_moves=0 held=1008",
                            "/run/header.spice", "/run/cells.spice", "b moves a1008")
    lines = deck.splitlines()
    assert lines[0].endswith(", b moves a1008")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param a_moves=0 held=1008" in lines
    assert ".param a_moves=1 held=16" not in lines
    assert f".include {ROOT / 'benches' / 'common' / 'channels.spice'}" in lines


@pytest.mark.parametrize("case_lines", ["", ".param a_moves=1 held=16\n.param a_moves=0 held=16\n"])
def test_deck_without_exactly_one_case_line_fails(tmp_path, case_lines):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n" + case_lines + ".tran 1n 1u\n.end\n")
    with pytest.raises(parallel.RunError, match="exactly one"):
        parallel.variant(deck, crosstalk.CASE_LINE, ".param a_moves=1 held=16", "h", "n", "case")


def test_main_without_the_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert crosstalk.main([str(ROOT / "benches" / "crosstalk.sp")]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_runs_report_each_failure_in_job_order(tmp_path):
    good = "good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nwrdata out.dat v(a)\n.endc\n.end\n"
    bad = "bad\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nnosuchcommand\n.endc\n.end\n"
    silent = "silent\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    runs = parallel.run([(tmp_path / "bad", bad, ["out.dat"]), (tmp_path / "good", good, ["out.dat"]),
                         (tmp_path / "silent", silent, ["out.dat"])], workers=2)
    assert [folder.name for folder, _ in runs] == ["bad", "good", "silent"]
    assert runs[0][1] and "no such command" in runs[0][1]
    assert runs[1][1] is None
    assert runs[2][1] and "no out.dat written" in runs[2][1]


def test_case_list_reads_folder_names_in_the_order_given():
    assert crosstalk.case_list("b_moves_a16, a_moves_b1008") == [("b", 16), ("a", 1008)]


@pytest.mark.parametrize("text", ["a_moves_a16", "", " , "])
def test_case_list_rejects_an_unknown_or_empty_list(text):
    with pytest.raises(argparse.ArgumentTypeError, match="unknown case"):
        crosstalk.case_list(text)


def test_figures_of_some_cases_give_only_the_moving_channel_settling():
    found = {("a", 1008): {"peak": 0.4, "recovery": 0.0, "settle": 6e-7, "area": 2e-11}}
    figures = crosstalk.figures(found, [("a", 1008)])
    assert figures["xtalk_lsb"] == pytest.approx(0.4)
    assert figures["settle_a_us"] == pytest.approx(0.6)
    assert "settle_b_us" not in figures
    with pytest.raises(crosstalk.CrosstalkError, match="b_moves_a16"):
        crosstalk.figures(found, [("a", 1008), ("b", 16)])


def test_limit_fails_above_and_passes_below():
    crosstalk.check_limit({"xtalk_lsb": 0.8}, 1.0)
    crosstalk.check_limit({"xtalk_lsb": 4.5}, None)
    with pytest.raises(crosstalk.CrosstalkError, match="4.500 LSB, above 1 LSB"):
        crosstalk.check_limit({"xtalk_lsb": 4.5}, 1.0)
