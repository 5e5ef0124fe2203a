import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import rtl_bench  # noqa: E402

SEQ_PARAMETERS = ["-Pseq_tb.BoostCycles=10", "-Pseq_tb.ReadyCycles=25"]


# log reading

def test_known_failures_are_counted():
    failures, checks, listed = rtl_bench.read_result((CASES / "rtl_decode_fail.log").read_text())
    assert (failures, checks) == (3, 1024)
    assert listed[2].startswith("FAIL code 1023")


def test_clean_log_gives_zero():
    assert rtl_bench.read_result((CASES / "rtl_seq_pass.log").read_text())[:2] == (0, 12717)


@pytest.mark.parametrize("case, message", [
    ("rtl_truncated.log", "did not finish"),
    ("rtl_garbled.log", "unreadable"),
    ("rtl_miscount.log", "2 failures counted but 1 listed"),
])
def test_unfinished_or_garbled_log_raises(case, message):
    with pytest.raises(rtl_bench.BenchError, match=message):
        rtl_bench.read_result((CASES / case).read_text())


def test_empty_log_raises():
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.read_result("")


def test_two_result_lines_raise():
    with pytest.raises(rtl_bench.BenchError, match="2 RESULT"):
        rtl_bench.read_result("RESULT failures 0 checks 5\nRESULT failures 0 checks 5\n")


def test_missing_log_raises():
    with pytest.raises(FileNotFoundError):
        rtl_bench.read_result((CASES / "rtl_no_such.log").read_text())


# totals

def test_total_adds_failures_and_counts_a_broken_bench_as_one():
    outcomes = [rtl_bench.Outcome("a", failures=3), rtl_bench.Outcome("b", failures=0),
                rtl_bench.Outcome("c", problem="does not compile")]
    assert rtl_bench.total(outcomes) == 4
    assert rtl_bench.total(list(reversed(outcomes))) == 4


def test_broken_benches_never_total_zero():
    outcomes = [rtl_bench.Outcome(name, problem="no RESULT line") for name in ("a", "b")]
    assert rtl_bench.total(outcomes) == 2


# sequencer parameters

def test_parameters_are_read():
    assert rtl_bench.read_parameters("BoostCycles 10 ReadyCycles 25\n") == (10, 25)


@pytest.mark.parametrize("text", ["", "BoostCycles ten ReadyCycles 25\n",
                                  "BoostCycles 10 ReadyCycles 25\nBoostCycles 12 ReadyCycles 25\n"])
def test_missing_or_doubled_parameters_raise(text):
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.read_parameters(text)


# flip-flop loader

def test_loader_covers_every_flop_and_skips_combinational_cells():
    count, text = rtl_bench.flop_loader((CASES / "rtl_seq_netlist.v").read_text())
    assert count == 2
    assert "localparam int FlopCount = 2;" in text
    assert "force dut._2_.int_fwire_r = !flop_state[0];" in text
    assert "force dut.\\q_reg[1] .int_fwire_r = !flop_state[1];" in text
    assert "read_flops[1] = dut.\\q_reg[1] .Q;" in text
    assert "_3_" not in text and "_1_" not in text


def test_loader_refuses_a_latch():
    netlist = (CASES / "rtl_seq_netlist.v").read_text()
    latch = netlist.replace("sg13g2_dfrbp_1 \\q_reg[1] (", "sg13g2_dlhq_1 \\q_reg[1] (")
    assert latch != netlist
    with pytest.raises(rtl_bench.BenchError, match="sg13g2_dlhq_1"):
        rtl_bench.flop_loader(latch)


def test_loader_refuses_a_netlist_without_flops():
    with pytest.raises(rtl_bench.BenchError, match="no flip-flop"):
        rtl_bench.flop_loader("module m(a, y);\n  sg13g2_inv_1 _1_ (\n    .A(a),\n    .Y(y)\n  );\nendmodule\n")


# testbenches on stand-in designs

def test_decode_bench_passes_a_correct_decoder(tmp_path):
    outcome = rtl_bench.simulate("decode", ["tb/decode_tb.sv", "tests/cases/rtl_decode_case.sv"], tmp_path, ROOT)
    assert (outcome.problem, outcome.failures, outcome.checks) == ("", 0, 1024)


def test_decode_bench_finds_one_wrong_code(tmp_path):
    outcome = rtl_bench.simulate("decode", ["tb/decode_tb.sv", "tests/cases/rtl_decode_case.sv"], tmp_path, ROOT,
                                 ["-DBAD_CODE=1000"])
    assert outcome.failures == 1
    assert outcome.listed[0].startswith("FAIL code 1000 (segment 31, fine 8): u 7f")


def test_seq_bench_passes_a_correct_sequencer(tmp_path):
    outcome = rtl_bench.simulate("seq", ["tb/seq_tb.sv", "tests/cases/rtl_seq_case.sv"], tmp_path, ROOT,
                                 SEQ_PARAMETERS)
    assert (outcome.problem, outcome.failures) == ("", 0)
    assert outcome.checks > 256 * 40


def test_seq_bench_finds_an_early_ready_in_every_wake(tmp_path):
    outcome = rtl_bench.simulate("seq", ["tb/seq_tb.sv", "tests/cases/rtl_seq_case.sv"], tmp_path, ROOT,
                                 [*SEQ_PARAMETERS, "-DREADY_EARLY"])
    assert outcome.failures == 3
    assert all("ready rose at edge 37 after release, expected 38" in line for line in outcome.listed)


def test_seq_bench_without_parameters_is_not_judged(tmp_path):
    outcome = rtl_bench.simulate("seq", ["tb/seq_tb.sv", "tests/cases/rtl_seq_case.sv"], tmp_path, ROOT)
    assert outcome.problem
    assert rtl_bench.total([outcome]) == 1


def test_bench_that_does_not_compile_is_not_judged(tmp_path):
    outcome = rtl_bench.simulate("decode", ["tb/decode_tb.sv", "tests/cases/rtl_no_such.sv"], tmp_path, ROOT)
    assert outcome.problem.startswith("does not compile")
    assert rtl_bench.total([outcome]) == 1


def test_script_without_the_kit_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    completed = subprocess.run([sys.executable, "scripts/rtl_bench.py", "--out", str(tmp_path), "--no-make"],
                               cwd=ROOT, env=environment, capture_output=True, text=True)
    assert completed.returncode != 0
    assert "PDK_ROOT" in completed.stderr
    assert "failures = 0" not in completed.stdout
