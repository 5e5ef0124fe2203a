"""Splitting the transfer sweep into ranges of codes and joining their tables."""

import os
from pathlib import Path

import pytest

from measure import transfer_parts, wrdata

ROOT = Path(__file__).resolve().parent.parent


def test_ranges_cover_every_code_once():
    assert transfer_parts.ranges(1024, 4) == [(0, 255), (256, 511), (512, 767), (768, 1023)]
    assert transfer_parts.ranges(10, 3) == [(0, 2), (3, 5), (6, 9)]
    assert transfer_parts.ranges(1024, 1) == [(0, 1023)]


@pytest.mark.parametrize("parts", [0, -1, 1025])
def test_impossible_split_fails(parts):
    with pytest.raises(transfer_parts.PartsError):
        transfer_parts.ranges(1024, parts)


def test_part_deck_sets_its_range_and_finds_its_includes(tmp_path):
    deck = transfer_parts.part_deck(ROOT / "benches" / "transfer.sp", 256, 511, "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0] == "Cruvia 10-bit transfer, codes 256 to 511"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param first_code=256 last_code=511" in lines
    assert ".param first_code=0 last_code=1023" not in deck
    assert f".include {ROOT / 'benches' / 'common' / 'static.spice'}" in lines


@pytest.mark.parametrize("range_lines", ["", ".param first_code=0 last_code=9\n.param first_code=0 last_code=9\n"])
def test_deck_without_exactly_one_range_line_fails(tmp_path, range_lines):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n" + range_lines + ".dc vsweep 0 1 1\n.end\n")
    with pytest.raises(transfer_parts.PartsError, match="exactly one"):
        transfer_parts.part_deck(deck, 0, 9, "h", "n")


def table(first, last, offset=0.0):
    return {"code": [float(code) for code in range(first, last + 1)],
            "vout": [0.15 + code * 1e-3 + offset for code in range(first, last + 1)]}


def test_join_keeps_codes_and_voltages_in_order():
    codes, volts = transfer_parts.join([table(0, 2), table(3, 5, offset=1e-6)], [(0, 2), (3, 5)])
    assert codes == [0, 1, 2, 3, 4, 5]
    assert volts[2] == pytest.approx(0.152)
    assert volts[3] == pytest.approx(0.153 + 1e-6)


@pytest.mark.parametrize("tables", [
    [table(3, 5), table(0, 2)],
    [table(0, 1), table(3, 5)],
    [table(0, 2), table(2, 5)],
    [table(0, 2)],
])
def test_join_refuses_swapped_missing_or_overlapping_parts(tables):
    with pytest.raises(transfer_parts.PartsError):
        transfer_parts.join(tables, [(0, 2), (3, 5)])


def test_joined_table_reads_back(tmp_path):
    codes, volts = transfer_parts.join([table(0, 2), table(3, 5)], [(0, 2), (3, 5)])
    transfer_parts.write(tmp_path / "transfer.dat", codes, volts)
    back = wrdata.read(tmp_path / "transfer.dat")
    assert wrdata.column(back, "code") == [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert wrdata.column(back, "vout")[5] == pytest.approx(0.155, abs=1e-12)


def test_run_without_the_signoff_environment_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert transfer_parts.main([str(ROOT / "benches" / "transfer.sp"), "--out", str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_part_that_writes_no_table_fails(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text("stand-in\n.param first_code=0 last_code=1023\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    assert transfer_parts.main([str(deck), "--parts", "2", "--out", str(tmp_path / "run")]) == 1
    assert "no table written" in capsys.readouterr().err


def test_resumed_range_starts_after_the_last_solved_code():
    assert transfer_parts.resumed_range(768, 1023, [768.0, 769.0, 770.0]) == (771, 1023)
    assert transfer_parts.resumed_range(0, 255, list(range(255))) == (255, 255)


@pytest.mark.parametrize("codes", [[], [769, 770], [768, 770], [768, 768], [770, 769]])
def test_resumed_range_needs_the_first_codes_in_order(codes):
    with pytest.raises(transfer_parts.PartsError):
        transfer_parts.resumed_range(768, 1023, codes)


def test_resumed_range_of_a_complete_part_fails():
    with pytest.raises(transfer_parts.PartsError, match="every code"):
        transfer_parts.resumed_range(0, 2, [0, 1, 2])


def test_stop_is_read_from_the_log():
    log = "Error: Transient op failed\nerror: the sweep stopped after 112 codes\n"
    assert transfer_parts.stopped_after(log) == 112
    assert transfer_parts.stopped_after("error: the sweep stopped after 0 codes\n") == 0
    assert transfer_parts.stopped_after("transfer: the last solves moved by at most 1e-07 V\n") is None
    with pytest.raises(transfer_parts.PartsError):
        transfer_parts.stopped_after("error: the sweep stopped after 3 codes\nerror: the sweep stopped after 5 codes\n")


FAKE_NGSPICE = """#!/usr/bin/env python3
import re, sys
text = open("run.sp").read()
first, last = map(int, re.search(r"first_code=(\\d+) last_code=(\\d+)", text).groups())
stop = STOP
if first <= stop <= last and first != stop:
    rows = ["code vout"] + [f"{code} {0.15 + code * 1e-4}" for code in range(first, stop)]
    open("transfer_partial.dat", "w").write("\\n".join(rows) + "\\n")
    print("Error: Transient op failed, timestep too small")
    print(f"error: the sweep stopped after {stop - first} codes")
    sys.exit(0)
if first == stop and STOP_AGAIN:
    print("error: the sweep stopped after 0 codes")
    sys.exit(0)
rows = ["code vout"] + [f"{code} {0.15 + code * 1e-4}" for code in range(first, last + 1)]
open("transfer.dat", "w").write("\\n".join(rows) + "\\n")
print("transfer: the last solves moved by at most 1e-07 V")
"""


def fake_run(tmp_path, monkeypatch, stop, stop_again):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_NGSPICE.replace("STOP_AGAIN", str(stop_again)).replace("STOP", str(stop)))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    return transfer_parts.main([str(ROOT / "benches" / "transfer.sp"), "--out", str(tmp_path / "run")])


def test_stopped_part_is_resumed_at_its_code(tmp_path, monkeypatch, capsys):
    assert fake_run(tmp_path, monkeypatch, 880, False) == 0
    assert "resumed there" in capsys.readouterr().out
    table = wrdata.read(tmp_path / "run" / "transfer.dat")
    assert [round(code) for code in wrdata.column(table, "code")] == list(range(1024))
    assert wrdata.column(table, "vout")[880] == pytest.approx(0.15 + 880e-4, abs=1e-12)
    assert (tmp_path / "run" / "codes_880_1023" / "transfer.dat").exists()


def test_part_that_stops_again_at_its_first_code_fails(tmp_path, monkeypatch, capsys):
    assert fake_run(tmp_path, monkeypatch, 880, True) == 1
    assert "codes_880_1023" in capsys.readouterr().err
    assert not (tmp_path / "run" / "transfer.dat").exists()
