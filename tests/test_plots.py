"""Datasheet plots: made from a run folder's tables, and refused without them."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402


def write(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def results(tmp_path):
    spec = tmp_path / "cruvia" / "spec"
    write(spec / "transfer" / "typical" / "transfer.dat", ["code", "vout"],
          [(code, 0.15 + code * 0.3 / 1023 + 1e-6 * math.sin(code / 50)) for code in range(1024)])
    for corner in plots.CORNERS:
        times = [index * 10e-9 for index in range(800)]
        for bench, top_level in (("top", 0.45), ("top_2x", 0.75)):
            write(spec / bench / corner / "top.dat", ["time", "vload"],
                  [(time, 0.15 if time < 4.8e-6 else top_level) for time in times])
        for bench in ("loop", "loop_2x"):
            write(spec / bench / corner / "loop.dat", ["frequency", "freq", "gain_db", "phase"],
                  [(10 ** (3 + step / 10), 10 ** (3 + step / 10), 60 - 2 * step, -90 - step) for step in range(40)])
    write(spec / "model" / "slow" / "yield.dat", ["sample", "inl_max_lsb"], [(sample, 0.3 + sample / 1000) for sample in range(1000)])
    return tmp_path / "cruvia"


def test_every_plot_is_made_from_its_table(tmp_path):
    out = tmp_path / "plots"
    assert plots.main([str(results(tmp_path)), str(out), "--run", "test run"]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["inl_yield.png", "loop_gain.png", "loop_gain_2x.png",
                                                           "transfer_inl_dnl.png", "wake_and_step.png",
                                                           "wake_and_step_2x.png"]


def test_missing_table_fails_and_names_it(tmp_path, capsys):
    folder = results(tmp_path)
    (folder / "spec" / "loop" / "slow" / "loop.dat").unlink()
    assert plots.main([str(folder), str(tmp_path / "plots"), "--run", "test run"]) == 1
    assert "loop/slow/loop.dat is missing" in capsys.readouterr().err


def test_missing_2x_table_fails_and_names_it(tmp_path, capsys):
    folder = results(tmp_path)
    (folder / "spec" / "top_2x" / "fast" / "top.dat").unlink()
    assert plots.main([str(folder), str(tmp_path / "plots"), "--run", "test run"]) == 1
    assert "top_2x/fast/top.dat is missing" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path, capsys):
    folder = results(tmp_path)
    (folder / "spec" / "model" / "slow" / "yield.dat").write_text("sample inl_max_lsb\n1 nan\n")
    assert plots.main([str(folder), str(tmp_path / "plots"), "--run", "test run"]) == 1
    assert "yield" in capsys.readouterr().err
