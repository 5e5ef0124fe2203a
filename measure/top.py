"""Figures of the whole-macro transient: wake, READY, step settling and INL at four codes.

tail_at_enable_mv is how far the tail gate line still is from its settled level when
out_en rises; positive means the tails are still starved."""

import argparse
import sys

from . import linearity, print_figures, settling, wrdata

LSB = linearity.NOMINAL_LSB
BITS = 10
STEP_CODES = (0, 1023)
INL_CODES = (256, 512, 768, 1008)
SHORTEST_HOLD = 100e-9


def code_segments(times, bits, threshold):
    """[(start, stop, code)] where the input code is constant. bits[i] is the waveform of code bit i.

    Bits cross the threshold a little apart on a code change, which leaves passing codes
    a few ns long. Those are dropped, so a step is seen between the codes on either side."""
    codes = [sum((bits[bit][index] > threshold) << bit for bit in range(BITS)) for index in range(len(times))]
    found, start = [], 0
    for index in range(1, len(times) + 1):
        if index == len(times) or codes[index] != codes[start]:
            if times[index - 1] - times[start] >= SHORTEST_HOLD:
                found.append((times[start], times[index - 1], codes[start]))
            start = index
    return found


def figures(times, out, pd, ready, bits, vdd, tail, out_en, lsb=LSB):
    half = vdd / 2
    release = settling.crossing(times, pd, half, rising=False)
    ready_at = settling.crossing(times, ready, half, rising=True, after=release)
    enabled = settling.crossing(times, out_en, half, rising=True, after=release)
    segments = [segment for segment in code_segments(times, bits, half) if segment[1] > release]
    if not segments:
        raise settling.SettlingError("the code never holds after the release")

    # wake: the code held at release
    first_stop = segments[0][1]
    wake = settling.settle_time(times, out, release, first_stop, lsb)
    held = settling.final_value(times, out, release, first_stop)
    at_ready = out[nearest(times, ready_at)]
    tail_settled = settling.final_value(times, tail, release, first_stop)

    settled, steps = {}, []
    for (start, stop, code), previous in zip(segments[1:], segments):
        settled[code] = settling.final_value(times, out, start, stop)
        if {code, previous[2]} == set(STEP_CODES):
            steps.append(settling.settle_time(times, out, start, stop, lsb))
    if len(steps) < 2:
        raise settling.SettlingError("the run holds no rising and falling step between codes 0 and 1023")
    missing = [code for code in (*STEP_CODES, *INL_CODES) if code not in settled]
    if missing:
        raise settling.SettlingError(f"codes {missing} are never held after the release")

    span = (settled[1023] - settled[0]) / 1023
    inl = [abs((settled[code] - settled[0]) / span - code) for code in INL_CODES]
    return {
        "wake_us": wake * 1e6,
        "ready_us": (ready_at - release) * 1e6,
        "ready_err_lsb": abs(at_ready - held) / lsb,
        "settle_us": max(steps) * 1e6,
        "inl_abs_max_lsb": max(inl),
        "tail_at_enable_mv": (tail[nearest(times, enabled)] - tail_settled) * 1e3,
    }


def nearest(times, time):
    return min(range(len(times)), key=lambda index: abs(times[index] - time))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.top", description=__doc__)
    parser.add_argument("table", help="wrdata file with time, vload, vpd, vready, vcode0 to vcode9, vtail and vouten")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--span", type=int, choices=linearity.SPANS, default=1,
                        help="output span, 2 for the 0.15 to 0.75 V range with its LSB of 586 uV (default 1)")
    args = parser.parse_args(argv)
    try:
        table = wrdata.read(args.table)
        column = lambda name: wrdata.column(table, name)
        found = figures(column("time"), column("vload"), column("vpd"), column("vready"),
                        [column(f"vcode{bit}") for bit in range(BITS)], args.vdd, column("vtail"), column("vouten"),
                        LSB * args.span)
    except (wrdata.DataError, settling.SettlingError, linearity.LinearityError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
