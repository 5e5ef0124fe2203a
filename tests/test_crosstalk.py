"""Crosstalk figures from the held and moving lines, and the side-by-side runs."""

import argparse
import io
import math
from pathlib import Path

import pytest

from measure import crosstalk, parallel, settling, wrdata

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


RISES = (0.2e-6, 5.7e-6, 11.2e-6)
FALLS = (2.2e-6, 7.7e-6, 13.2e-6)
CHANGES = (4.2e-6, 9.7e-6)
STOP = 15.2e-6


def step_wave(rises=RISES, falls=FALLS):
    return lambda time: 1.0 if any(rise <= time < fall for rise, fall in zip(rises, falls)) else 0.0


def held_code(time):
    return 16 if time < CHANGES[0] else 512 if time < CHANGES[1] else 1008


def test_step_edges_in_order():
    grid = times(STOP)
    step = [step_wave()(time) for time in grid]
    pairs = crosstalk.step_edges(grid, step)
    assert len(pairs) == 3
    for (rise, fall), rise_at, fall_at in zip(pairs, RISES, FALLS):
        assert rise == pytest.approx(rise_at, abs=STEP)
        assert fall == pytest.approx(fall_at, abs=STEP)


def test_step_without_a_falling_edge_fails():
    grid = times(STOP)
    step = [step_wave(falls=FALLS[:2] + (20e-6,))(time) for time in grid]
    with pytest.raises(settling.SettlingError):
        crosstalk.step_edges(grid, step)


def test_step_beyond_the_expected_ones_fails():
    grid = times(STOP)
    step = [step_wave(rises=RISES + (14e-6,), falls=FALLS + (14.5e-6,))(time) for time in grid]
    with pytest.raises(crosstalk.CrosstalkError, match="beyond"):
        crosstalk.step_edges(grid, step)


def test_held_change_finds_the_next_code():
    grid = times(STOP)
    held = [held_code(time) for time in grid]
    assert crosstalk.held_change(grid, held, FALLS[0]) == pytest.approx(CHANGES[0], abs=STEP)
    assert crosstalk.held_change(grid, held, FALLS[1]) == pytest.approx(CHANGES[1], abs=STEP)
    assert crosstalk.held_change(grid, held, FALLS[2]) == grid[-1]


# bumps of the held line at the rising edge for held codes 16, 512 and 1008, in LSB; the
# falling edge bumps half as much the other way
HEIGHTS = (3.0, -1.5, 2.0)


def held_line(heights=HEIGHTS, fall_share=0.5):
    """Held line: a level for each held code, settling in 50 ns after each change, and its bumps."""
    bumps = [bump(rise, height * LSB) for rise, height in zip(RISES, heights)]
    bumps += [bump(fall, -height * LSB * fall_share) for fall, height in zip(FALLS, heights)]
    levels = settling_line(CHANGES, low=0.155, high=0.3)

    def value(time):
        level = levels(time) if time < CHANGES[1] else 0.3 + (0.445 - 0.3) * (1 - math.exp(-(time - CHANGES[1]) / 50e-9))
        return level + sum(one(time) - 0.3 for one in bumps)
    return value


def table(line_a, line_b):
    grid = times(STOP)
    tap = bump(RISES[0], 0.02)
    columns = {"time": grid, "vline": [line_a(time) for time in grid], "vlineb": [line_b(time) for time in grid],
               "vstep": [step_wave()(time) for time in grid], "vheld": [held_code(time) for time in grid]}
    for name in crosstalk.TAPS:
        columns[name] = [tap(time) for time in grid]
    return columns


def moving_line():
    return settling_line(sorted(RISES + FALLS))


@pytest.mark.parametrize("moving", ["a", "b"])
def test_run_reads_each_held_code_from_the_held_line_and_the_moving_one(moving):
    # the moving line settles with tau 50 ns, 0.3 V to 1 LSB in 50 ns x ln(1024)
    columns = table(moving_line(), held_line()) if moving == "a" else table(held_line(), moving_line())
    found = crosstalk.run_figures(columns, moving)
    assert sorted(found) == [16, 512, 1008]
    for code, height in zip((16, 512, 1008), HEIGHTS):
        assert found[code]["peak"] == pytest.approx(height, rel=1e-3)
        assert found[code]["settle"] == pytest.approx(50e-9 * math.log(0.3 / LSB), rel=0.02)
    # 3 LSB falls to 0 over 150 ns, so it is back inside 1 LSB 50 + 100 ns after the edge
    assert found[16]["recovery"] == pytest.approx(0.15e-6, abs=2e-9)
    # the taps' triangle, 0.02 V over 200 ns, is at the first step only
    assert found[16]["area"] == pytest.approx(0.02 * 200e-9 / 2, rel=1e-2)
    assert found[512]["area"] == pytest.approx(0.0, abs=1e-15)


def test_run_with_the_lines_swapped_reads_the_other_figure():
    columns = table(moving_line(), held_line())
    with pytest.raises(crosstalk.CrosstalkError, match="still"):
        # read the wrong way round, the moving line is taken as the held one and never comes back
        crosstalk.run_figures(columns, "b")


def test_run_with_the_held_codes_out_of_order_fails():
    columns = table(moving_line(), held_line())
    columns["vheld"] = [{16: 512, 512: 16, 1008: 1008}[code] for code in columns["vheld"]]
    with pytest.raises(crosstalk.CrosstalkError, match="not 16"):
        crosstalk.run_figures(columns, "a")


def test_run_with_a_missing_column_fails():
    columns = table(moving_line(), held_line())
    del columns["vt16"]
    with pytest.raises(Exception, match="vt16"):
        crosstalk.run_figures(columns, "a")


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


def test_run_deck_sets_its_moving_channel_and_finds_its_includes():
    deck = parallel.variant(ROOT / "benches" / "crosstalk.sp", crosstalk.RUN_LINE, ".param a_moves=0",
                            "/run/header.spice", "/run/cells.spice", "b moving")
    lines = deck.splitlines()
    assert lines[0].endswith(", b moving")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param a_moves=0" in lines
    assert ".param a_moves=1" not in lines
    assert f".include {ROOT / 'benches' / 'common' / 'channels.spice'}" in lines


@pytest.mark.parametrize("run_lines", ["", ".param a_moves=1\n.param a_moves=0\n"])
def test_deck_without_exactly_one_run_line_fails(tmp_path, run_lines):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n" + run_lines + ".tran 1n 1u\n.end\n")
    with pytest.raises(parallel.RunError, match="exactly one"):
        parallel.variant(deck, crosstalk.RUN_LINE, ".param a_moves=1", "h", "n", "run")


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


def test_moving_list_reads_channels_in_the_order_given():
    assert crosstalk.moving_list("b, a") == ["b", "a"]
    assert crosstalk.moving_list("a") == ["a"]


@pytest.mark.parametrize("text", ["c", "", " , ", "a,a", "ab"])
def test_moving_list_rejects_an_unknown_repeated_or_empty_list(text):
    with pytest.raises(argparse.ArgumentTypeError, match="moving channels"):
        crosstalk.moving_list(text)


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


def test_a_run_cut_after_its_first_step_reads_only_the_first_held_code():
    grid = times(CHANGES[0])
    columns = {name: values[:len(grid)] for name, values in table(moving_line(), held_line()).items()}
    found = crosstalk.run_figures(columns, "a", steps=1)
    assert sorted(found) == [16]
    assert found[16]["peak"] == pytest.approx(HEIGHTS[0], rel=1e-3)
    with pytest.raises(settling.SettlingError):
        # read as a whole run, the second step is missing
        crosstalk.run_figures(columns, "a")


def test_a_whole_run_read_as_one_step_fails_at_the_next_rise():
    with pytest.raises(crosstalk.CrosstalkError, match="beyond"):
        crosstalk.run_figures(table(moving_line(), held_line()), "a", steps=1)


@pytest.mark.parametrize("steps, stop", [(1, "4.2u"), (2, "9.7u"), (3, "15.2u")])
def test_shortened_deck_ends_after_its_steps(steps, stop):
    text = (ROOT / "benches" / "crosstalk.sp").read_text()
    lines = crosstalk.shortened(text, steps).splitlines()
    assert [line for line in lines if line.startswith(".tran")] == [f".tran 2n {stop} 0 10n"]


@pytest.mark.parametrize("steps", [0, 4])
def test_shortened_deck_rejects_a_step_count_out_of_range(steps):
    with pytest.raises(crosstalk.CrosstalkError, match="1 to 3 steps"):
        crosstalk.shortened((ROOT / "benches" / "crosstalk.sp").read_text(), steps)


def test_shortened_deck_without_its_run_line_fails():
    with pytest.raises(crosstalk.CrosstalkError, match="exactly one"):
        crosstalk.shortened("title\n.tran 2n 10u 0 10n\n.end\n", 1)


# 2x span

WIDE_LSB = 2 * LSB


def test_deviation_in_the_wide_lsb():
    grid = times(1e-6)
    line = [bump(0.2e-6, 3 * LSB)(time) for time in grid]
    peak, recovery = crosstalk.deviation(grid, line, 0.2e-6, 1e-6, WIDE_LSB)
    assert peak == pytest.approx(3 * LSB, rel=1e-3)
    # 3 unity LSB is 1.5 wide ones, so the line is back inside the band a third of the way down
    assert recovery == pytest.approx(0.1e-6, abs=2e-9)


@pytest.mark.parametrize("fall_share", [0.5, 2.0])
def test_run_in_the_wide_lsb_reads_half_the_peak(fall_share):
    columns = table(moving_line(), held_line(fall_share=fall_share))
    unity = crosstalk.run_figures(columns, "a")
    wide = crosstalk.run_figures(columns, "a", lsb=WIDE_LSB)
    worst = 1.0 if fall_share < 1 else -fall_share
    for code, height in zip((16, 512, 1008), HEIGHTS):
        assert unity[code]["peak"] == pytest.approx(worst * height, rel=1e-3)
        assert wide[code]["peak"] * 2 == pytest.approx(unity[code]["peak"], rel=1e-12)
        assert wide[code]["settle"] == pytest.approx(50e-9 * math.log(0.3 / WIDE_LSB), rel=0.02)
        assert wide[code]["area"] == unity[code]["area"]


def test_wide_span_line_goes_after_the_includes_and_before_end():
    deck = parallel.variant(ROOT / "benches" / "crosstalk.sp", crosstalk.RUN_LINE, ".param a_moves=1",
                            "/run/header.spice", "/run/cells.spice", "a moving")
    assert crosstalk.with_span(deck, 1) == deck
    lines = crosstalk.with_span(deck, 2).splitlines()
    assert lines.count(".param span_mode=1") == 1
    at = lines.index(".param span_mode=1")
    assert at > max(index for index, line in enumerate(lines) if line.lower().startswith(".include"))
    assert at > lines.index(".endc")
    assert lines[at + 1:] == [".end"]


@pytest.mark.parametrize("text", ["title\n.tran 1n 1u\n", "title\n.control\nrun\n.endc\n"])
def test_wide_span_deck_without_end_fails(text):
    with pytest.raises(crosstalk.CrosstalkError, match=r"no \.end line"):
        crosstalk.with_span(text, 2)
    with pytest.raises(crosstalk.CrosstalkError, match="not 3"):
        crosstalk.with_span(text + ".end\n", 3)


def first_step_table():
    grid = times(CHANGES[0])
    columns = {name: values[:len(grid)] for name, values in table(moving_line(), held_line()).items()}
    return " " + " ".join(columns) + "\n" + "".join(
        " ".join(f"{values[index]:.12e}" for values in columns.values()) + "\n" for index in range(len(grid)))


@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    """Runs that write a known table in place of ngspice; the deck texts are kept."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, f"/run/{name.lower()}.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    texts, data = [], first_step_table()

    def run(jobs, workers):
        for folder, text, _ in jobs:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "crosstalk.dat").write_text(data)
            texts.append(text)
        return [(folder, None) for folder, _, _ in jobs]
    monkeypatch.setattr(parallel, "run", run)
    return texts


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_main_with_the_wide_span_halves_the_figures(fake_runs, capsys):
    command = [str(ROOT / "benches" / "crosstalk.sp"), "--moving", "a", "--steps", "1", "--jobs", "1"]
    assert crosstalk.main(command) == 0
    unity = printed(capsys)
    assert crosstalk.main(command + ["--span", "2", "--limit", "2"]) == 0
    wide = printed(capsys)
    assert unity["xtalk_lsb"] == pytest.approx(HEIGHTS[0], rel=1e-3)
    assert wide["xtalk_lsb"] * 2 == pytest.approx(unity["xtalk_lsb"], rel=1e-5)
    assert wide["settle_a_us"] == pytest.approx(0.05 * math.log(0.3 / WIDE_LSB), rel=0.02)
    assert ".param span_mode=1" not in fake_runs[0].splitlines()
    assert fake_runs[1].splitlines()[-2:] == [".param span_mode=1", ".end"]
    assert crosstalk.main(command + ["--limit", "2"]) == 1


def test_main_with_the_wide_span_and_a_deck_without_end_fails(fake_runs, tmp_path, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param a_moves=1\n.tran 2n 15.2u 0 10n\n")
    assert crosstalk.main([str(deck), "--moving", "a", "--span", "2"]) == 1
    assert ".end" in capsys.readouterr().err
    assert fake_runs == []


@pytest.mark.parametrize("span", ["0", "3", "x"])
def test_main_rejects_a_span_other_than_1_or_2(span, capsys):
    with pytest.raises(SystemExit) as stop:
        crosstalk.main([str(ROOT / "benches" / "crosstalk.sp"), "--span", span])
    assert stop.value.code != 0
    assert "--span" in capsys.readouterr().err


def test_op_step_replaces_the_one_ramped_operating_point():
    text = (ROOT / "benches" / "crosstalk.sp").read_text()
    changed = crosstalk.with_op_step(text, 20)
    assert "optran 0 0 0 20n 6u 2u" in changed.splitlines()
    assert "optran 0 0 0 10n 6u 2u" not in changed.splitlines()


@pytest.mark.parametrize("text", ["title\n.tran 2n 15.2u 0 10n\n", "optran 0 0 0 10n 6u 2u\noptran 0 0 0 10n 6u 2u\n"])
def test_op_step_needs_exactly_one_ramped_operating_point(text):
    with pytest.raises(crosstalk.CrosstalkError, match="exactly one"):
        crosstalk.with_op_step(text, 20)


def scripted_runs(monkeypatch, outcomes):
    """parallel.run stand-in: outcomes[folder name] is None, 'op' (operating point lost) or another problem."""
    seen = []

    def run(jobs, workers):
        results = []
        for folder, text, _ in jobs:
            folder.mkdir(parents=True, exist_ok=True)
            outcome = outcomes[folder.name]
            (folder / "run.log").write_text("Error: Transient op failed, timestep too small\n" if outcome == "op" else "")
            seen.append((folder.name, [line for line in text.splitlines() if line.startswith("optran")]))
            results.append((folder, None if outcome is None else "no crosstalk.dat written"))
        return results
    monkeypatch.setattr(parallel, "run", run)
    return seen


def test_lost_operating_point_is_run_again_at_the_next_step(monkeypatch, tmp_path):
    seen = scripted_runs(monkeypatch, {"a_moves": None, "b_moves": "op", "b_moves_op20ns": None})
    deck = "title\noptran 0 0 0 10n 6u 2u\n.end\n"
    results = crosstalk.run_with_op_retries({"a": deck, "b": deck}, tmp_path, 2, log=io.StringIO())
    assert [(folder.name, problem) for folder, problem in results] == [("a_moves", None), ("b_moves_op20ns", None)]
    assert seen[-1] == ("b_moves_op20ns", ["optran 0 0 0 20n 6u 2u"])


def test_other_failures_are_not_run_again(monkeypatch, tmp_path):
    seen = scripted_runs(monkeypatch, {"a_moves": "other"})
    results = crosstalk.run_with_op_retries({"a": "optran 0 0 0 10n 6u 2u\n"}, tmp_path, 1, log=io.StringIO())
    assert results[0][1] == "no crosstalk.dat written"
    assert [name for name, _ in seen] == ["a_moves"]


def test_operating_point_lost_at_every_step_fails(monkeypatch, tmp_path):
    seen = scripted_runs(monkeypatch, {"b_moves": "op", "b_moves_op20ns": "op", "b_moves_op5ns": "op"})
    results = crosstalk.run_with_op_retries({"b": "optran 0 0 0 10n 6u 2u\n"}, tmp_path, 1, log=io.StringIO())
    assert results[0][0].name == "b_moves_op5ns" and results[0][1]
    assert [steps for _, steps in seen] == [["optran 0 0 0 10n 6u 2u"], ["optran 0 0 0 20n 6u 2u"],
                                            ["optran 0 0 0 5n 6u 2u"]]
