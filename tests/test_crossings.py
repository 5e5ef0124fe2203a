import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

LIMITS = {
    "loop.pm_deg": {"min": 55, "unit": "deg"},
    "loop_2x.pm_deg": {"min": 55, "unit": "deg"},
    "refbuf.refbuf_pm_deg": {"min": 55, "unit": "deg"},
    "pd.ivdd_ua": {"max": 1.0, "unit": "uA"},
    "startup.bias_ratio": {"min": 0.95, "max": 1.05},
}

STAND_IN = {
    "path": {"bus_err_lsb": [0.0014], "ipd_na": [0.47]},
    "amp_dc": {"fine_inl_lsb": [0.015], "ivdd_ua": [32.3]},
    "startup": {"bias_ratio": [1.0, 0.999]},
    "pwrctl": {"ready_low_pd": [1.0], "ready_passes": [1.0], "ipd_na": [2.0]},
    "loop": {"pm_deg": [72.1, 54.0, 75.3]},
    "pd": {"ivdd_ua": [0.1]},
    "loop_2x": {"pm_deg": [70.2, 68.7, 77.9]},
    "refbuf": {"refbuf_pm_deg": [60.6], "refbuf_vn_uv": [55.0]},
}


def entries(failing=None):
    made = []
    for bench, figures in STAND_IN.items():
        for corner in crossings.CROSSINGS:
            made.append({"bench": bench, "corner": corner["name"], "seconds": 10.0, "folder": "", "started": True,
                         "figures": {} if (bench, corner["name"]) == failing else figures,
                         "failure": "ngspice: Timestep too small" if (bench, corner["name"]) == failing else None})
    return made


def test_every_block_and_crossing_is_on_the_page():
    text = crossings.page(entries(), LIMITS, "abc1234", [], "2026-01-01 00:00 UTC", 30, "signoff/cruvia.toml")
    assert text.startswith(".. Written by make crossings (scripts/crossings.py) from commit abc1234")
    for block in crossings.BENCHES:
        assert f"``{block}``" in text
    for corner in crossings.CROSSINGS:
        assert f"``{corner['name']}``" in text


def test_a_figure_under_its_bound_is_missed():
    entry = entries()[0] | {"bench": "loop", "figures": STAND_IN["loop"]}
    verdicts = {name: verdict for name, _, _, _, verdict in crossings.judge("loop", entry, LIMITS)}
    assert verdicts["pm_deg"] == "missed"
    entry["figures"] = {"pm_deg": [72.1, 74.0]}
    verdicts = {name: verdict for name, _, _, _, verdict in crossings.judge("loop", entry, LIMITS)}
    assert verdicts["pm_deg"] == "met"


def test_a_bound_figure_that_is_missing_is_not_met():
    entry = entries()[0] | {"bench": "pd", "figures": {"ivdd": [-1e-9]}}
    verdicts = {name: verdict for name, _, _, _, verdict in crossings.judge("pd", entry, LIMITS)}
    assert verdicts["ivdd_ua"] == "missed, not printed"


def test_a_failed_run_shows_its_reason():
    text = crossings.page(entries(("pd", "fast_hot_low")), LIMITS, "abc1234", [], "2026-01-01 00:00 UTC", 30,
                          "signoff/cruvia.toml")
    assert "failed: ngspice: Timestep too small" in text
    assert "1 of 32 runs failed." in text


@pytest.mark.parametrize("output, code, figures, failure", [
    ("pd fast_hot_low: ivdd_ua=0.1\n", 0, {"ivdd_ua": [0.1]}, None),
    ("pd fast_hot_low: ngspice: Timestep too small; see run.log\n", 1, {}, "ngspice: Timestep too small; see run.log"),
    ("pd fast_hot_low: no line 'name = number' was printed\n", 0, {}, "no line 'name = number' was printed"),
    ("", 0, {}, "no figure was printed"),
])
def test_outcome_of_a_run(output, code, figures, failure):
    entry = crossings.outcome("pd", "fast_hot_low", code, output, figures, 1.0, "x")
    assert entry["failure"] == failure
    assert entry["started"]


def test_a_refused_run_did_not_start():
    entry = crossings.outcome("pd", "fast_hot_low", 2, "SIGNOFF ERROR: there is no corner x\n", {}, 1.0, "x")
    assert not entry["started"]
    assert "there is no corner x" in entry["failure"]


def test_missing_config_fails(tmp_path, capsys):
    assert crossings.main([str(tmp_path / "out.rst"), "--config", str(tmp_path / "none.toml")]) == 2
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


def test_config_without_a_bench_fails(tmp_path, capsys):
    (tmp_path / "x.limits.toml").write_text('kind = "models"\nkit = "ihp-sg13g2"\n')
    (tmp_path / "x.toml").write_text(f'include = "{tmp_path / "x.limits.toml"}"\n\n[[bench]]\nname = "pd"\ndeck = "benches/pd.sp"\n')
    assert crossings.main([str(tmp_path / "out.rst"), "--config", str(tmp_path / "x.toml")]) == 2
    assert "has no bench amp_dc, loop, loop_2x, path, pwrctl, refbuf, startup" in capsys.readouterr().err


def test_written_toml_reads_back():
    data = {"include": "a.toml", "spice": {"options": 'reltol=1e-4 "q"'},
            "bench": [{"name": "pd", "minutes": 25, "at": {"vdd": [1.14, 1.32]}}]}
    import tomllib
    assert tomllib.loads(crossings.toml_text(data)) == data


def test_cells_are_read_from_their_copies(tmp_path):
    (tmp_path / "a.spice").write_text(".subckt a\n.ends a\n")
    (tmp_path / "b.spice").write_text(".subckt b\n.ends b\n")
    config = {"library": {"cells": ["a", "b"], "schematic": str(tmp_path / "{cell}.spice")},
              "cell": [{"name": "b", "schematic": str(tmp_path / "b.spice")}]}
    copied = crossings.snapshot_cells(config, tmp_path / "cells")
    (tmp_path / "a.spice").write_text("edited\n")
    assert copied["library"]["schematic"] == str(tmp_path / "cells" / "{cell}.spice")
    assert copied["cell"][0]["schematic"] == str(tmp_path / "cells" / "b.spice")
    assert (tmp_path / "cells" / "a.spice").read_text() == ".subckt a\n.ends a\n"


def test_a_missing_cell_netlist_fails(tmp_path):
    config = {"library": {"cells": ["a"], "schematic": str(tmp_path / "{cell}.spice")}}
    with pytest.raises(crossings.BadInput, match="cell a: cannot read"):
        crossings.snapshot_cells(config, tmp_path / "cells")
