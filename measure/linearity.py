"""Endpoint-fit INL and DNL of a DAC transfer, and the bench figures made from them."""

import argparse
import sys

from . import print_figures, wrdata

NOMINAL_LSB = 0.3 / 1024
# output spans: unity, and 2x with an LSB of twice NOMINAL_LSB
SPANS = (1, 2)


class LinearityError(Exception):
    pass


def endpoint_inl(codes, volts):
    """(INL in LSB, LSB in V) of every point against the line through the first and last points."""
    if len(codes) != len(volts) or len(codes) < 2 or codes[-1] <= codes[0]:
        raise LinearityError("need matching codes and voltages, the last code above the first")
    lsb = (volts[-1] - volts[0]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise LinearityError(f"the transfer does not rise from end to end (LSB {lsb:.3g} V)")
    return [(volt - volts[0]) / lsb - (code - codes[0]) for code, volt in zip(codes, volts)], lsb


def endpoint_errors(codes, volts):
    """INL and DNL in LSB of the line through the first and last points.

    Codes must rise by exactly one from point to point, so that a missing or repeated
    code can't pass as a step."""
    if len(codes) != len(volts) or len(codes) < 3:
        raise LinearityError("need matching codes and voltages, at least three")
    codes = [round(code) for code in codes]
    if any(later - earlier != 1 for earlier, later in zip(codes, codes[1:])):
        raise LinearityError("codes must rise by one at every point")
    inl, lsb = endpoint_inl(codes, volts)
    dnl = [(later - earlier) / lsb - 1 for earlier, later in zip(volts, volts[1:])]
    return inl, dnl, lsb


def figures(codes, volts):
    inl, dnl, lsb = endpoint_errors(codes, volts)
    return {
        "inl_abs_max_lsb": max(map(abs, inl)),
        "dnl_abs_max_lsb": max(map(abs, dnl)),
        "dnl_min_lsb": min(dnl),
        "lsb_uv": lsb * 1e6,
    }


def low_codes_inl(codes, volts, low):
    """The largest |INL| of codes first..low against the line through the first and the last point.

    The sweep may skip from low to the top code, as long as every code up to low is there."""
    codes = [round(code) for code in codes]
    below = [index for index, code in enumerate(codes) if code <= low]
    if not below or codes[:len(below)] != list(range(codes[0], low + 1)) or len(below) == len(codes):
        raise LinearityError(f"need every code from the first to {low}, then a higher end point")
    if codes[-1] <= low or any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise LinearityError("codes must rise, and the last must lie above the low codes")
    inl, _ = endpoint_inl(codes, volts)
    return max(abs(inl[index]) for index in below)


def spaced_figures(codes, volts):
    """Endpoint INL of a sweep whose codes rise with any spacing, as 0, 32, 64, ..., 992, 1023."""
    if len(codes) != len(volts) or len(codes) < 3:
        raise LinearityError("need matching codes and voltages, at least three")
    codes = [round(code) for code in codes]
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise LinearityError("codes must rise at every point")
    inl, lsb = endpoint_inl(codes, volts)
    return {"inl_abs_max_lsb": max(map(abs, inl)), "lsb_uv": lsb * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.linearity", description=__doc__)
    parser.add_argument("table", help="wrdata file")
    parser.add_argument("--code", default="code", help="column of codes")
    parser.add_argument("--volts", default="vout", help="column of output voltages")
    parser.add_argument("--low", type=int, help="print inl_low_max_lsb over the codes up to LOW")
    parser.add_argument("--low-only", action="store_true", help="print only inl_low_max_lsb; the sweep may skip to its end point")
    parser.add_argument("--spaced", action="store_true",
                        help="codes may rise with any spacing; print only inl_abs_max_lsb and lsb_uv")
    args = parser.parse_args(argv)
    if args.low_only and args.low is None:
        parser.error("--low-only needs --low")
    if args.spaced and args.low is not None:
        parser.error("--spaced can't be combined with --low")
    try:
        table = wrdata.read(args.table)
        codes, volts = wrdata.column(table, args.code), wrdata.column(table, args.volts)
        if args.spaced:
            found = spaced_figures(codes, volts)
        else:
            found = {} if args.low_only else figures(codes, volts)
        if args.low is not None:
            found["inl_low_max_lsb"] = low_codes_inl(codes, volts, args.low)
    except (wrdata.DataError, LinearityError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
