import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import tapsel  # noqa: E402


def test_committed_netlist_is_generated():
    committed = (ROOT / "spice" / "tapsel.spice").read_text()
    assert committed == tapsel.netlist(tapsel.SIZES), "spice/tapsel.spice differs: run python3 scripts/tapsel.py"


def test_every_device_gives_its_reason():
    body = tapsel.netlist(tapsel.SIZES).split(".subckt", 1)[1]
    devices = [line for line in body.splitlines() if line[:1] in ("x", "c", "r")]
    assert devices
    assert all(" $ " in line for line in devices)


def test_each_tap_has_one_main_and_one_sense_switch():
    lines = tapsel.netlist(tapsel.SIZES).splitlines()
    for tap in range(tapsel.TAPS):
        bus = "busa" if tap % 2 == 0 else "busb"
        sense = "sensea" if tap % 2 == 0 else "senseb"
        assert sum(line.split()[1:4:2] == [f"t{tap}", bus] for line in lines) == 1
        assert sum(line.split()[1:4:2] == [f"t{tap}", sense] for line in lines) == 1


def test_override_changes_the_size(tmp_path):
    out = tmp_path / "tapsel.spice"
    assert tapsel.main(["--out", str(out), "--set", "timer_side=20"]) == 0
    assert "xtca timera vss cap_cmim w=20u l=20u" in out.read_text()


@pytest.mark.parametrize("item, message", [
    ("timer_side", "expected NAME=VALUE"),
    ("timer=3", "no size 'timer'"),
    ("timer_side=big", "is not a number"),
    ("timer_side=-1", "positive"),
    ("tail_width=0.1", "smallest width"),
    ("pair_length=0.1", "smallest length"),
])
def test_bad_override_is_refused(tmp_path, capsys, item, message):
    out = tmp_path / "tapsel.spice"
    with pytest.raises(SystemExit) as stop:
        tapsel.main(["--out", str(out), "--set", item])
    assert stop.value.code == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_unwritable_output_is_reported(tmp_path, capsys):
    assert tapsel.main(["--out", str(tmp_path / "missing" / "tapsel.spice")]) == 1
    assert "can't write" in capsys.readouterr().err
