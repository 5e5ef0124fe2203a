"""A held-code sweep, run again at a shorter maximum step where ngspice stops at a code edge.

ngspice 45 stops some transients at a code edge with "timestep too small" near 1e-20 s:
after a rejected step the OSDI devices restart from a diverged Newton iterate (see
doc/design_notes.rst). Which edge it hits depends on the step, so a run stopped so is run
again, whole, at the next maximum step. A stop at any larger step is the circuit's, and an
error at once, as is every other failure."""

import argparse
import re
import shutil
import sys
from pathlib import Path

from . import parallel, print_figures

STEPS_NS = (50, 20, 10)
TRAN = re.compile(r"(?m)^\.tran (\S+) (\S+) 0 \S+[ \t]*$")
STALL = re.compile(r"(?i)timestep too small;.*timestep = ([-+0-9.eE]+)")
# a step below this is the OSDI failure, not the circuit's
STALL_BELOW = 1e-18


class HeldError(Exception):
    pass


def with_step(body, step_ns):
    """body with the maximum step of its one line '.tran TSTEP TSTOP 0 TMAX' set to step_ns."""
    if len(TRAN.findall(body)) != 1:
        raise HeldError("the deck must hold exactly one line .tran TSTEP TSTOP 0 TMAX")
    return TRAN.sub(lambda match: f".tran {match.group(1)} {match.group(2)} 0 {step_ns:g}n", body)


def stalled(log):
    """Whether the run of this log stopped at a step near 1e-20 s."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        return False
    match = STALL.search(text)
    return bool(match) and float(match.group(1)) < STALL_BELOW


def steps(text):
    """Maximum steps in ns from a list with commas, each shorter than the one before."""
    try:
        values = [float(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of steps in ns: {text!r}") from None
    if not values or any(value <= 0 for value in values) or any(b >= a for a, b in zip(values, values[1:])):
        raise argparse.ArgumentTypeError(f"steps must be positive and fall: {text!r}")
    return tuple(values)


def sweep(deck, table, out, header, netlist, ladder=STEPS_NS, log=sys.stderr):
    """Run deck at each step of ladder until one run ends; copy its table into out. Returns the step."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise HeldError(f"{deck} is empty")
    title, body = lines[0], parallel.absolute_includes("\n".join(lines[1:]), Path(deck).parent)
    for step in ladder:
        folder = Path(out) / f"step_{step:g}ns"
        text = "\n".join([f"{title}, maximum step {step:g} ns", f".include {header}", f".include {netlist}",
                          with_step(body, step)]) + "\n"
        [(_, problem)] = parallel.run([(folder, text, [table])], 1)
        if problem is None:
            shutil.copyfile(folder / table, Path(out) / table)
            return step
        if step == ladder[-1] or not stalled(folder / "run.log"):
            raise HeldError(problem)
        print(f"note: the sweep stopped near 1e-20 s at a {step:g} ns maximum step; run again", file=log)
    raise HeldError("no maximum step to try")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.held", description=__doc__)
    parser.add_argument("deck", type=Path, help="deck with one line .tran TSTEP TSTOP 0 TMAX")
    parser.add_argument("--table", required=True, help="file that the deck writes, copied into --out")
    parser.add_argument("--steps", type=steps, default=STEPS_NS, help="maximum steps in ns, tried in turn (default 50,20,10)")
    parser.add_argument("--out", type=Path, help="folder of the runs (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        header, netlist = (parallel.needed(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        out = args.out or Path(parallel.needed("SIGNOFF_DIR"))
        step = sweep(args.deck, args.table, out, header, netlist, args.steps)
        print_figures({"max_step_ns": step})
    except (HeldError, parallel.RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
