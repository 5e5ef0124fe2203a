import argparse
from pathlib import Path

import pytest

from measure import held, parallel

STALL_LOG = 'doAnalyses: TRAN:  Timestep too small; time = 1.1006e-05, timestep = 6.25e-20: trouble with node "x"\n'
CIRCUIT_LOG = 'doAnalyses: TRAN:  Timestep too small; time = 1.1e-05, timestep = 1e-15: trouble with node "out"\n'


def test_with_step_sets_only_the_maximum_step():
    body = "x\n.tran 10n 67u 0 50n\ny\n"
    assert held.with_step(body, 20) == "x\n.tran 10n 67u 0 20n\ny\n"
    assert held.with_step(body, 12.5) == "x\n.tran 10n 67u 0 12.5n\ny\n"


@pytest.mark.parametrize("body", ["x\n", "x\n.tran 10n 32u 0 50n\n.tran 10n 32u 0 50n\n", "x\n.tran 10n 32u\n"])
def test_with_step_needs_exactly_one_tran_line_with_a_maximum_step(body):
    with pytest.raises(held.HeldError, match="exactly one"):
        held.with_step(body, 20)


def test_stalled_tells_the_tiny_step_from_other_stops(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(STALL_LOG)
    assert held.stalled(log)
    log.write_text(CIRCUIT_LOG)
    assert not held.stalled(log)
    log.write_text("Error: no such vector v(line)\n")
    assert not held.stalled(log)
    assert not held.stalled(tmp_path / "missing.log")


def test_steps_read_a_falling_list():
    assert held.steps("50, 20,10") == (50.0, 20.0, 10.0)


@pytest.mark.parametrize("text", ["10,20", "50,50", "0", "-5", "fifty", ""])
def test_steps_reject_a_list_that_does_not_fall_or_is_not_positive(text):
    with pytest.raises(argparse.ArgumentTypeError):
        held.steps(text)


def fake_runs(monkeypatch, logs):
    """parallel.run replaced: the run at step N writes logs[N]; None writes the table and succeeds."""
    tried = []

    def run(jobs, workers):
        [(folder, text, outputs)] = jobs
        step = float(text.split(".tran 10n 32u 0 ")[1].split("n")[0])
        tried.append(step)
        folder.mkdir(parents=True)
        log = logs[step]
        (folder / "run.log").write_text(log or "done\n")
        if log is None:
            (folder / outputs[0]).write_text(f"code vout\n992 {step}\n")
            return [(folder, None)]
        return [(folder, f"timestep too small (see {folder / 'run.log'})")]

    monkeypatch.setattr(parallel, "run", run)
    return tried


def deck(tmp_path):
    path = tmp_path / "sweep.sp"
    path.write_text("sweep\n.include common/x.spice\n.tran 10n 32u 0 50n\n.end\n")
    return path


def test_sweep_runs_again_at_the_next_step_after_the_osdi_stop(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, {50: STALL_LOG, 20: None, 10: None})
    out = tmp_path / "out"
    assert held.sweep(deck(tmp_path), "fine.dat", out, "h.spice", "n.spice", log=open("/dev/null", "w")) == 20
    assert tried == [50, 20]
    assert (out / "fine.dat").read_text() == "code vout\n992 20.0\n"
    assert (out / "step_50ns" / "run.log").read_text() == STALL_LOG


def test_sweep_stops_at_once_on_a_stop_of_the_circuit(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, {50: CIRCUIT_LOG, 20: None, 10: None})
    with pytest.raises(held.HeldError, match="timestep too small"):
        held.sweep(deck(tmp_path), "fine.dat", tmp_path / "out", "h.spice", "n.spice")
    assert tried == [50]
    assert not (tmp_path / "out" / "fine.dat").exists()


def test_sweep_fails_when_the_last_step_stops_too(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, {50: STALL_LOG, 20: STALL_LOG, 10: STALL_LOG})
    with pytest.raises(held.HeldError):
        held.sweep(deck(tmp_path), "fine.dat", tmp_path / "out", "h.spice", "n.spice", log=open("/dev/null", "w"))
    assert tried == [50, 20, 10]


def test_sweep_makes_the_deck_includes_absolute(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(parallel, "run", lambda jobs, workers: seen.append(jobs[0][1]) or [(jobs[0][0], "stop")])
    with pytest.raises(held.HeldError):
        held.sweep(deck(tmp_path), "fine.dat", tmp_path / "out", "h.spice", "n.spice")
    assert f".include {tmp_path.resolve() / 'common' / 'x.spice'}" in seen[0]
    assert seen[0].startswith("sweep, maximum step 50 ns\n.include h.spice\n.include n.spice\n")


def test_sweep_runs_ngspice(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    path = tmp_path / "rc.sp"
    path.write_text("rc\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.tran 0.1n 10n 0 1n\n"
                    ".control\nrun\nlinearize\nwrdata rc.dat v(b)\n.endc\n.end\n")
    assert held.sweep(path, "rc.dat", tmp_path / "out", header, netlist) == 50
    assert (tmp_path / "out" / "rc.dat").exists()


def test_main_without_the_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert held.main([str(Path("benches/fine_inl.sp")), "--table", "fine.dat"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
