"""Endpoint-fit INL and DNL of a DAC transfer, and the bench figures made from them."""

import argparse
import sys

from . import wrdata

NOMINAL_LSB = 0.3 / 1024


class LinearityError(Exception):
    pass


def endpoint_errors(codes, volts):
    """INL and DNL in LSB of the line through the first and last points.

    Codes must rise by exactly one from point to point, so that a missing or repeated
    code can't pass as a step."""
    if len(codes) != len(volts) or len(codes) < 3:
        raise LinearityError("need matching codes and voltages, at least three")
    codes = [round(code) for code in codes]
    if any(later - earlier != 1 for earlier, later in zip(codes, codes[1:])):
        raise LinearityError("codes must rise by one at every point")
    lsb = (volts[-1] - volts[0]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise LinearityError(f"the transfer does not rise from end to end (LSB {lsb:.3g} V)")
    inl = [(volt - volts[0]) / lsb - (code - codes[0]) for code, volt in zip(codes, volts)]
    dnl = [(later - earlier) / lsb - 1 for earlier, later in zip(volts, volts[1:])]
    return inl, dnl, lsb


def figures(codes, volts, low_codes=None):
    inl, dnl, lsb = endpoint_errors(codes, volts)
    found = {
        "inl_abs_max_lsb": max(map(abs, inl)),
        "dnl_abs_max_lsb": max(map(abs, dnl)),
        "dnl_min_lsb": min(dnl),
        "lsb_uv": lsb * 1e6,
    }
    if low_codes is not None:
        low = [abs(error) for code, error in zip(codes, inl) if round(code) <= low_codes]
        if not low:
            raise LinearityError(f"no code at or below {low_codes} in the sweep")
        found["inl_low_max_lsb"] = max(low)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.linearity", description=__doc__)
    parser.add_argument("table", help="wrdata file")
    parser.add_argument("--code", default="code", help="column of codes")
    parser.add_argument("--volts", default="vout", help="column of output voltages")
    parser.add_argument("--low", type=int, help="also print inl_low_max_lsb over codes 0 to LOW")
    args = parser.parse_args(argv)
    try:
        table = wrdata.read(args.table)
        found = figures(wrdata.column(table, args.code), wrdata.column(table, args.volts), args.low)
    except (wrdata.DataError, LinearityError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
