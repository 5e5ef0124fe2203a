"""The transfer bench's control section: it keeps each code's last solve and withholds
the table when a code moved on its last solve or the sweep stopped early."""

import subprocess
from pathlib import Path

import pytest

from measure import wrdata

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "transfer_check.cir"


def control_section():
    deck = (ROOT / "benches" / "transfer.sp").read_text()
    return deck[deck.index(".control"):]


def run(tmp_path, move="1e-7", sweep_end=3071, first=0, last=1023):
    circuit = CASE.read_text().replace("MOVE", move).replace("SWEEP_END", str(sweep_end))
    circuit = circuit.replace("FIRST", str(first)).replace("LAST", str(last))
    (tmp_path / "check.sp").write_text(circuit + control_section())
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    table = tmp_path / "transfer.dat"
    return done.stdout + done.stderr, (wrdata.read(table) if table.exists() else None)


def moving(code, by, elsewhere="1e-7"):
    return f"((v(ncode) > {code - 0.5}) && (v(ncode) < {code + 0.5}) ? {by} : {elsewhere})"


def test_converged_sweep_keeps_every_code_at_its_last_solve(tmp_path):
    log, table = run(tmp_path)
    assert table is not None, log
    codes, volts = wrdata.column(table, "code"), wrdata.column(table, "vout")
    assert codes == [float(code) for code in range(1024)]
    assert volts[5] == pytest.approx(5e-3 + 2e-7, abs=1e-12)
    assert volts[1023] == pytest.approx(1.023 + 2e-7, abs=1e-12)


def test_code_that_moves_on_its_last_solve_withholds_the_table(tmp_path):
    log, table = run(tmp_path, move=moving(5, "1e-5"))
    assert table is None
    assert "error: code 5 moved" in log


@pytest.mark.parametrize("larger, smaller", [(700, 5), (5, 700)])
def test_the_larger_move_is_named_in_either_order(tmp_path, larger, smaller):
    move = moving(larger, "1e-5", moving(smaller, "2e-6"))
    log, table = run(tmp_path, move=move)
    assert table is None
    assert f"error: code {larger} moved" in log


def test_move_under_the_bound_passes(tmp_path):
    log, table = run(tmp_path, move=moving(300, "2e-6"))
    assert table is not None, log
    assert "at code 300" in log


def test_sweep_that_stops_early_withholds_the_table(tmp_path):
    log, table = run(tmp_path, sweep_end=2999)
    assert table is None
    assert "error: the sweep stopped after 1000 codes" in log


@pytest.mark.parametrize("first, last", [(256, 511), (512, 767), (768, 1023)])
def test_range_of_codes_is_complete_when_swept_to_its_end(tmp_path, first, last):
    log, table = run(tmp_path, sweep_end=3 * last + 2, first=first, last=last)
    assert table is not None, log
    assert wrdata.column(table, "code") == [float(code) for code in range(first, last + 1)]


def test_range_of_codes_cut_short_withholds_the_table(tmp_path):
    log, table = run(tmp_path, sweep_end=3 * 510 + 2, first=256, last=511)
    assert table is None
    assert "error: the sweep stopped after 255 codes" in log
