"""Bench crosstalk: one channel steps 0 to 1023 and back while the other holds a code.

Two runs side by side, channel A moving in one and B in the other. In each the held
channel holds 16, 512 and 1008 in turn, and the moving channel steps once at each. The held
line's deviation is taken from its mean over the 100 ns before each edge of the step; the
moving line's settling is taken as in bench top.

A run that finds no operating point is run again with the next first step of its ramped
transient operating point in OP_STEPS_NS. Whether that ramp converges on this netlist
depends on the step and not on the circuit: at slow with channel B moving, 10 ns failed
and 20 ns passed (see doc/design_notes.rst)."""

import argparse
import re
import sys
from pathlib import Path

from . import linearity, parallel, print_figures, settling, wrdata

LSB = linearity.NOMINAL_LSB
HELD_CODES = (16, 512, 1008)
MOVING = ("a", "b")
CASES = [(moving, held) for moving in MOVING for held in HELD_CODES]
RUN_LINE = re.compile(r"(?m)^\.param a_moves=[01][ \t]*$")
TRAN_LINE = re.compile(r"(?m)^\.tran 2n 15\.2u 0 10n[ \t]*$")
END_LINE = re.compile(r"(?im)^\.end[ \t]*$")
SPANS = linearity.SPANS
# end of the run after the first one, two or three steps: the held code changes at 4.2 and
# 9.7 us, and the deck's run ends at 15.2 us
STEPS_END_US = (4.2, 9.7, 15.2)
BEFORE = 100e-9
OPTRAN_LINE = re.compile(r"(?m)^optran 0 0 0 \S+ 6u 2u[ \t]*$")
OP_STEPS_NS = (10, 20, 5)
OP_LOST = re.compile(r"(?i)transient op failed")
TAPS = ("vt0", "vt16", "vt31", "vt32")


class CrosstalkError(Exception):
    pass


def case_name(moving, held):
    return f"{moving}_moves_{'b' if moving == 'a' else 'a'}{held}"


def run_name(moving):
    return f"{moving}_moves"


def moving_list(text):
    """Moving channels from a list with commas between them, as 'a,b'."""
    chosen = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in MOVING]
    if unknown or not chosen or len(set(chosen)) != len(chosen):
        raise argparse.ArgumentTypeError(f"not a list of moving channels: {text!r}; the channels are a and b")
    return chosen


def step_edges(times, step, count=len(HELD_CODES)):
    """(rise, fall) of each of count steps, in order, at half their height.

    A missing edge is an error, and so is a further rise after the last step."""
    pairs, after = [], None
    for _ in range(count):
        rise = settling.crossing(times, step, 0.5, rising=True, after=after)
        after = settling.crossing(times, step, 0.5, rising=False, after=rise)
        pairs.append((rise, after))
    try:
        extra = settling.crossing(times, step, 0.5, rising=True, after=after)
    except settling.SettlingError:
        return pairs
    raise CrosstalkError(f"a step beyond the {count} expected rises at {extra:g} s")


def held_change(times, held, after):
    """The first time after `after` at which the held code differs from its value there; the end if none."""
    start = next((index for index, time in enumerate(times) if time >= after), None)
    if start is None:
        raise CrosstalkError(f"no sample at or after {after:g} s")
    code = round(held[start])
    return next((time for time, value in zip(times[start:], held[start:]) if round(value) != code), times[-1])


def deviation(times, values, edge, stop, lsb=LSB):
    """(signed peak, recovery time) of values after edge against their mean over BEFORE ahead of it.

    The recovery time runs from the edge to the last crossing out of a band of one lsb; it is
    zero where the values never leave the band. Values still outside at stop are an error."""
    before = [value for time, value in zip(times, values) if edge - BEFORE <= time < edge]
    if len(before) < 2:
        raise CrosstalkError(f"fewer than two samples in the {BEFORE * 1e9:g} ns before the edge at {edge:g} s")
    reference = sum(before) / len(before)
    window = [(time, value - reference) for time, value in zip(times, values) if edge <= time <= stop]
    if len(window) < 2:
        raise CrosstalkError(f"fewer than two samples between {edge:g} and {stop:g} s")
    peak = max((change for _, change in window), key=abs)
    if abs(window[-1][1]) > lsb:
        raise CrosstalkError(f"the held line is still {window[-1][1] / lsb:.2f} LSB off at {stop:g} s")
    last_out = max((index for index, (_, change) in enumerate(window) if abs(change) > lsb), default=None)
    if last_out is None:
        return peak, 0.0
    (t0, c0), (t1, c1) = window[last_out], window[last_out + 1]
    band = lsb if c0 > 0 else -lsb
    return peak, t0 + (band - c0) / (c1 - c0) * (t1 - t0) - edge


def tap_area(times, values, edge, stop):
    """Area of a tap's excursion from its level before the edge, V s."""
    before = [value for time, value in zip(times, values) if edge - BEFORE <= time < edge]
    if not before:
        raise CrosstalkError(f"no sample in the {BEFORE * 1e9:g} ns before the edge at {edge:g} s")
    reference = sum(before) / len(before)
    window = [(time, abs(value - reference)) for time, value in zip(times, values) if edge <= time <= stop]
    return sum((t1 - t0) * (a0 + a1) / 2 for (t0, a0), (t1, a1) in zip(window, window[1:]))


def shortened(text, steps):
    """The deck's text with its run cut after the first steps of the moving channel."""
    if not 1 <= steps <= len(HELD_CODES):
        raise CrosstalkError(f"a run has 1 to {len(HELD_CODES)} steps, not {steps}")
    if len(TRAN_LINE.findall(text)) != 1:
        raise CrosstalkError(f"the deck must hold exactly one line matching {TRAN_LINE.pattern}")
    return TRAN_LINE.sub(f".tran 2n {STEPS_END_US[steps - 1]}u 0 10n", text)


def with_span(text, span):
    """The deck's text set to the given span, 1 or 2.

    The 2x line goes just ahead of the final .end because the harness files set
    span_mode=0 and in ngspice the last definition wins."""
    if span not in SPANS:
        raise CrosstalkError(f"the span is 1 or 2, not {span}")
    if span == 1:
        return text
    ends = list(END_LINE.finditer(text))
    if not ends:
        raise CrosstalkError("the deck has no .end line to put .param span_mode=1 ahead of")
    at = ends[-1].start()
    return text[:at] + ".param span_mode=1\n" + text[at:]


def with_op_step(text, step_ns):
    """The deck's text with the first step of its one ramped operating point set to step_ns."""
    if len(OPTRAN_LINE.findall(text)) != 1:
        raise CrosstalkError(f"the deck must hold exactly one line matching {OPTRAN_LINE.pattern}")
    return OPTRAN_LINE.sub(f"optran 0 0 0 {step_ns:g}n 6u 2u", text)


def op_lost(log):
    """Whether the run of this log found no operating point."""
    try:
        return bool(OP_LOST.search(Path(log).read_text(errors="replace")))
    except OSError:
        return False


def run_with_op_retries(texts, out, jobs, log=sys.stderr):
    """Run each {moving: deck text}, again at the next step of OP_STEPS_NS where its operating point is lost.

    Returns [(folder, problem or None)] in the order of texts."""
    attempts = {moving: 0 for moving in texts}
    results, waiting = {}, list(texts)
    while waiting:
        folders = {moving: out / (run_name(moving) if attempts[moving] == 0 else
                                  f"{run_name(moving)}_op{OP_STEPS_NS[attempts[moving]]:g}ns") for moving in waiting}
        runs = parallel.run([(folders[moving], with_op_step(texts[moving], OP_STEPS_NS[attempts[moving]]),
                              ["crosstalk.dat"]) for moving in waiting], jobs)
        waiting = []
        for moving, (folder, problem) in zip(list(folders), runs):
            if problem and attempts[moving] + 1 < len(OP_STEPS_NS) and op_lost(folder / "run.log"):
                attempts[moving] += 1
                print(f"note: {folder.name} found no operating point; run again with a "
                      f"{OP_STEPS_NS[attempts[moving]]:g} ns first step", file=log)
                waiting.append(moving)
                continue
            results[moving] = (folder, problem)
    return [results[moving] for moving in texts]


def run_figures(table, moving, steps=len(HELD_CODES), lsb=LSB):
    """{held code: worst deviation (in lsb, signed), recovery (s), settling of the moving line (s), tap area (V s)} of
    one run that holds the first steps codes of HELD_CODES in turn.

    The held code must be the one expected at both edges of its step."""
    column = lambda name: wrdata.column(table, name)
    times = column("time")
    moving_line = column("vline" if moving == "a" else "vlineb")
    held_line = column("vlineb" if moving == "a" else "vline")
    held = column("vheld")
    found = {}
    for expected, (rise, fall) in zip(HELD_CODES[:steps], step_edges(times, column("vstep"), steps)):
        codes = {round(settling.final_value(times, held, edge - BEFORE, edge, share=1.0)) for edge in (rise, fall)}
        if codes != {expected}:
            raise CrosstalkError(f"the held code is {sorted(codes)} at the step at {rise:g} s, not {expected}")
        peaks, recoveries, settles, areas = [], [], [], []
        for edge, stop in ((rise, fall), (fall, held_change(times, held, fall))):
            peak, recovery = deviation(times, held_line, edge, stop, lsb)
            peaks.append(peak / lsb)
            recoveries.append(recovery)
            settles.append(settling.settle_time(times, moving_line, edge, stop, lsb))
            areas += [tap_area(times, column(tap), edge, stop) for tap in TAPS]
        found[expected] = {"peak": max(peaks, key=abs), "recovery": max(recoveries), "settle": max(settles),
                           "area": max(areas)}
    return found


def figures(results, cases=CASES):
    """Bench figures from {(moving, held): case figures}; every one of cases must be there.

    A channel's settling is given only where a case moves it."""
    missing = [case for case in cases if case not in results]
    if missing:
        raise CrosstalkError(f"no result for {', '.join(case_name(*case) for case in missing)}")
    found = {
        "xtalk_lsb": max(abs(result["peak"]) for result in results.values()),
        "xtalk_recover_us": max(result["recovery"] for result in results.values()) * 1e6,
    }
    for channel in "ab":
        settles = [result["settle"] for (moving, _), result in results.items() if moving == channel]
        if settles:
            found[f"settle_{channel}_us"] = max(settles) * 1e6
    found["tap_area_mvns"] = max(result["area"] for result in results.values()) * 1e12
    for (moving, held), result in sorted(results.items()):
        found[f"xtalk_{case_name(moving, held)}_lsb"] = result["peak"]
    return found


def check_limit(found, limit):
    """Fail when the worst held-line deviation exceeds limit (LSB); None checks nothing."""
    if limit is not None and found["xtalk_lsb"] > limit:
        raise CrosstalkError(f"the held line moved {found['xtalk_lsb']:.3f} LSB, above {limit:g} LSB")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.crosstalk", description=__doc__)
    parser.add_argument("deck", type=Path, help="crosstalk deck with a line .param a_moves=N")
    parser.add_argument("--jobs", type=int, default=len(MOVING), help="runs side by side, one ngspice each")
    parser.add_argument("--out", type=Path, help="folder of the runs (default $SIGNOFF_DIR)")
    parser.add_argument("--moving", type=moving_list, default=list(MOVING),
                        help="only the runs with these channels moving, with commas between them (default a,b)")
    parser.add_argument("--steps", type=int, default=len(HELD_CODES),
                        help="cut each run after this many steps, holding the first codes of 16, 512, 1008 (default 3)")
    parser.add_argument("--limit", type=float,
                        help="exit with 1 when the held line moves further than this (LSB), for a short check")
    parser.add_argument("--span", type=int, choices=SPANS, default=1,
                        help="output span, 2 for the 0.15 to 0.75 V range with its LSB of 586 uV (default 1)")
    args = parser.parse_args(argv)
    lsb = LSB * args.span
    try:
        header, netlist = (parallel.needed(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        out = args.out or Path(parallel.needed("SIGNOFF_DIR"))
        texts = {}
        for moving in args.moving:
            text = shortened(parallel.variant(args.deck, RUN_LINE, f".param a_moves={int(moving == 'a')}",
                                              header, netlist, f"{moving} moving"), args.steps)
            texts[moving] = with_span(text, args.span)
        runs = run_with_op_retries(texts, out, args.jobs)
        failed = [f"{folder.name}: {problem}" for folder, problem in runs if problem]
        if failed:
            raise CrosstalkError("; ".join(failed))
        results = {}
        for moving, (folder, _) in zip(args.moving, runs):
            table = wrdata.read(folder / "crosstalk.dat")
            for held, figures_of_case in run_figures(table, moving, args.steps, lsb).items():
                results[(moving, held)] = figures_of_case
        found = figures(results, [(moving, held) for moving in args.moving for held in HELD_CODES[:args.steps]])
        print_figures(found)
        check_limit(found, args.limit)
    except (CrosstalkError, parallel.RunError, settling.SettlingError, wrdata.DataError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
