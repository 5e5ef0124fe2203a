import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import kit_devices  # noqa: E402


def test_analog_blocks_hold_only_kit_devices_and_wire_estimates(capsys):
    status = kit_devices.main([])
    assert status == 0, capsys.readouterr().out


def test_clean_case_passes(capsys):
    assert kit_devices.main([str(CASES / "kit_devices_clean.spice")]) == 0
    assert capsys.readouterr().out == ""


def test_every_bare_element_is_refused(capsys):
    assert kit_devices.main([str(CASES / "kit_devices_bare.spice")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(": ")[1].split()[0] for line in lines] == [
        "rkeep", "vref", "iref", "eamp", "bfun", "sswitch", "ccouple", "xother", "ldrop"]
    assert "bare resistor" in lines[0]
    assert "ideal source" in lines[1]
    assert "opamp" in lines[7]


def test_garbled_netlist_is_refused(capsys):
    assert kit_devices.main([str(CASES / "kit_devices_garbled.spice")]) == 1
    out = capsys.readouterr().out
    for reason in ("continuation line with no element", "outside any .subckt", "control line .model",
                   "garbled capacitor", "garbled instance", ".subckt without .ends"):
        assert reason in out


def test_marked_capacitor_passes_only_under_its_heading():
    text = ".subckt one a vss\n* wire estimate\nca a vss 5f\n\ncb a vss 5f\n.ends one\n"
    found = kit_devices.findings("case", text, {"one"})
    assert len(found) == 1 and "cb a vss 5f" in found[0]


def test_missing_kit_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert kit_devices.main([str(CASES / "kit_devices_clean.spice")]) == 2
    assert "kit's devices are unknown" in capsys.readouterr().err


def test_unset_kit_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert kit_devices.main([str(CASES / "kit_devices_clean.spice")]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert kit_devices.main([str(tmp_path / "absent.spice")]) == 2
    assert "can't read" in capsys.readouterr().err


def test_kit_list_holds_the_devices_in_use():
    devices = kit_devices.kit_devices(os.environ.get("PDK_ROOT"))
    assert {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"} <= devices
    assert "opamp" not in devices
