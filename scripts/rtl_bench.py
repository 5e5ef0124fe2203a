#!/usr/bin/env python3
"""Icarus testbenches of the Cruvia logic, on the RTL and on the gate-level netlists."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RESULT_LINE = re.compile(r"RESULT failures (\d+) checks (\d+)")
PARAMETER_LINE = re.compile(r"BoostCycles (\d+) ReadyCycles (\d+)")
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.MULTILINE)
SEQUENTIAL = re.compile(r"sg13g2_(s?df|dl[hl]|s?lgcp)")
LOADABLE = re.compile(r"sg13g2_dfrbpq?_\d+")
SHOWN_PER_BENCH = 10


class BenchError(Exception):
    pass


@dataclass
class Outcome:
    name: str
    failures: int = 0
    checks: int = 0
    listed: list = field(default_factory=list)
    problem: str = ""


def read_result(text):
    """Failures, checks and FAIL lines of one bench log; a log that did not finish raises."""
    lines = text.splitlines()
    results = [line.strip() for line in lines if line.startswith("RESULT")]
    if not results:
        raise BenchError("no RESULT line, so the bench did not finish")
    if len(results) > 1:
        raise BenchError(f"{len(results)} RESULT lines")
    match = RESULT_LINE.fullmatch(results[0])
    if not match:
        raise BenchError(f"unreadable result line {results[0]!r}")
    failures, checks = int(match[1]), int(match[2])
    listed = [line.strip() for line in lines if line.startswith("FAIL")]
    if len(listed) != failures:
        raise BenchError(f"{failures} failures counted but {len(listed)} listed")
    if checks == 0:
        raise BenchError("the bench ran no check")
    return failures, checks, listed


def read_parameters(text):
    found = PARAMETER_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one line of sequencer parameters, found {len(found)}")
    return int(found[0][0]), int(found[0][1])


def hierarchical(name):
    return f"{name} " if name.startswith("\\") else name


def flop_loader(netlist_text):
    """SystemVerilog that loads a power-up state into every flip-flop of a gate-level netlist."""
    flops = []
    for cell, name in INSTANCE.findall(netlist_text):
        if not SEQUENTIAL.match(cell):
            continue
        if not LOADABLE.fullmatch(cell):
            raise BenchError(f"no way to load the state of {cell} instance {name}")
        flops.append(hierarchical(name))
    if not flops:
        raise BenchError("no flip-flop in the netlist")

    lines = [
        "// Written by scripts/rtl_bench.py from the gate-level netlist.",
        "// The kit's flip-flop model keeps its bit in an unnamed sequential UDP. Icarus joins the",
        "// delayed nets of its timing checks to the pin nets, so the only input of its own is",
        "// int_fwire_r, the output of the reset inverter. Every bit is first clocked to 1 through",
        "// the pins under force, and the zeros are then cleared through int_fwire_r.",
        f"localparam int FlopCount = {len(flops)};",
        "",
        "task automatic load_flops();",
    ]
    lines += [f"    force dut.{name}.D = 1'b1;" for name in flops]
    lines += [f"    force dut.{name}.CLK = 1'b0;" for name in flops]
    lines += ["    #1;"]
    lines += [f"    force dut.{name}.CLK = 1'b1;" for name in flops]
    lines += ["    #1;"]
    lines += [f"    release dut.{name}.D;" for name in flops]
    lines += [f"    release dut.{name}.CLK;" for name in flops]
    lines += [f"    force dut.{name}.int_fwire_r = !flop_state[{index}];" for index, name in enumerate(flops)]
    lines += ["    #1;"]
    lines += [f"    release dut.{name}.int_fwire_r;" for name in flops]
    lines += ["endtask", "", "function automatic logic [63:0] read_flops();", "    read_flops = '0;"]
    lines += [f"    read_flops[{index}] = dut.{name}.Q;" for index, name in enumerate(flops)]
    lines += ["endfunction", ""]
    return len(flops), "\n".join(lines)


def total(outcomes):
    """Failures of every bench, and one for each bench that could not be judged."""
    return sum(1 if outcome.problem else outcome.failures for outcome in outcomes)


def run(command, log, cwd):
    completed = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(" ".join(str(part) for part in command) + "\n" + completed.stdout)
    return completed.returncode, completed.stdout


def simulate(name, sources, out, root, options=()):
    outcome = Outcome(name)
    image = out / f"{name}.vvp"
    image.unlink(missing_ok=True)
    status, _ = run(["iverilog", "-g2012", *options, "-o", image, *sources], out / f"{name}.compile.log", root)
    if status != 0 or not image.exists():
        outcome.problem = f"does not compile (see {name}.compile.log)"
        return outcome

    status, text = run(["vvp", "-n", image], out / f"{name}.log", root)
    if status != 0:
        outcome.problem = f"vvp exited with status {status} (see {name}.log)"
        return outcome
    try:
        outcome.failures, outcome.checks, outcome.listed = read_result(text)
    except BenchError as error:
        outcome.problem = f"{error} (see {name}.log)"
    return outcome


def broken(name, problem):
    return Outcome(name, problem=problem)


def run_benches(root, out, netlists, cells, gate_problem=""):
    outcomes = []
    models = [cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]
    missing = [str(path) for path in [netlists / "cruvia_decode.v", netlists / "cruvia_seq.v", *models]
               if not path.is_file()]
    if missing and not gate_problem:
        gate_problem = "missing " + ", ".join(missing)

    # decoder
    outcomes.append(simulate("decode_rtl", ["tb/decode_tb.sv", "rtl/cruvia_decode.sv"], out, root))
    if gate_problem:
        outcomes.append(broken("decode_gate", gate_problem))
    else:
        outcomes.append(simulate("decode_gate", ["tb/decode_tb.sv", netlists / "cruvia_decode.v", *models],
                                 out, root))

    # sequencer parameters from the RTL
    status, text = run(["iverilog", "-g2012", "-o", out / "seq_params.vvp", "tb/seq_params.sv", "rtl/cruvia_seq.sv"],
                       out / "seq_params.compile.log", root)
    if status == 0:
        status, text = run(["vvp", "-n", out / "seq_params.vvp"], out / "seq_params.log", root)
    try:
        if status != 0:
            raise BenchError("the parameter dump did not run (see seq_params.compile.log and seq_params.log)")
        boost_cycles, ready_cycles = read_parameters(text)
        parameters = [f"-Pseq_tb.BoostCycles={boost_cycles}", f"-Pseq_tb.ReadyCycles={ready_cycles}"]
    except BenchError as error:
        outcomes.append(broken("seq_rtl", str(error)))
        outcomes.append(broken("seq_gate", str(error)))
        return outcomes

    # sequencer
    outcomes.append(simulate("seq_rtl", ["tb/seq_tb.sv", "rtl/cruvia_seq.sv"], out, root, parameters))
    if gate_problem:
        outcomes.append(broken("seq_gate", gate_problem))
        return outcomes
    try:
        _, loader = flop_loader((netlists / "cruvia_seq.v").read_text())
    except BenchError as error:
        outcomes.append(broken("seq_gate", str(error)))
        return outcomes
    (out / "seq_flops.svh").write_text(loader)
    outcomes.append(simulate("seq_gate", ["tb/seq_tb.sv", netlists / "cruvia_seq.v", *models], out, root,
                             [*parameters, "-DGATE", "-I", out]))
    return outcomes


def report(outcomes):
    for outcome in outcomes:
        if outcome.problem:
            print(f"{outcome.name}: not judged, {outcome.problem}")
            continue
        print(f"{outcome.name}: {outcome.failures} failures in {outcome.checks} checks")
        for line in outcome.listed[:SHOWN_PER_BENCH]:
            print(f"    {line}")
        if len(outcome.listed) > SHOWN_PER_BENCH:
            print(f"    and {len(outcome.listed) - SHOWN_PER_BENCH} more in {outcome.name}.log")
    print(f"failures = {total(outcomes)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True, help="folder for the logs and compiled benches")
    parser.add_argument("--netlists", type=Path, default=Path("build/logic"), help="gate-level netlists")
    parser.add_argument("--no-make", action="store_true", help="use the netlists as they are, without make logic")
    arguments = parser.parse_args()

    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    netlists = (ROOT / arguments.netlists).resolve()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"rtl_bench: {tool} not found")
    if "PDK_ROOT" not in os.environ:
        sys.exit("rtl_bench: PDK_ROOT is not set, so the kit's cell models can't be found")
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

    gate_problem = ""
    if not arguments.no_make:
        status, _ = run(["make", "--no-print-directory", "logic"], out / "make_logic.log", ROOT)
        if status != 0:
            gate_problem = "make logic failed (see make_logic.log)"

    outcomes = run_benches(ROOT, out, netlists, cells, gate_problem)

    report(outcomes)
    if any(outcome.problem for outcome in outcomes):
        sys.exit(1)


if __name__ == "__main__":
    main()
