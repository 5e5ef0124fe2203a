"""Transfer sweep in ranges of codes, run side by side, and their tables joined into one."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import wrdata

CODES = 1024
RANGE_LINE = re.compile(r"(?m)^\.param first_code=\d+ last_code=\d+[ \t]*$")
RELATIVE_INCLUDE = re.compile(r"(?im)^(\.include[ \t]+)(?![/\"'])(\S+)")


class PartsError(Exception):
    pass


def ranges(codes, parts):
    """(first, last) of each part, in order, as even as the count allows."""
    if not 1 <= parts <= codes:
        raise PartsError(f"can't split {codes} codes into {parts} parts")
    bounds = [codes * part // parts for part in range(parts + 1)]
    return [(first, following - 1) for first, following in zip(bounds, bounds[1:])]


def part_deck(deck, first, last, header, netlist):
    """The deck for codes first..last, with the corner's header and cells in front.

    Relative includes are made absolute, because the part runs in a folder of its own."""
    lines = deck.read_text().splitlines()
    if not lines:
        raise PartsError(f"{deck} is empty")
    body = "\n".join(lines[1:])
    if len(RANGE_LINE.findall(body)) != 1:
        raise PartsError(f"{deck} must hold exactly one line '.param first_code=N last_code=M'")
    body = RANGE_LINE.sub(f".param first_code={first} last_code={last}", body)
    body = RELATIVE_INCLUDE.sub(lambda match: match.group(1) + str(deck.resolve().parent / match.group(2)), body)
    return "\n".join([f"{lines[0]}, codes {first} to {last}", f".include {header}", f".include {netlist}", body]) + "\n"


def join(tables, expected):
    """One code and voltage list from each part's table, in the order of expected ranges.

    Every part must hold exactly its own codes, rising by one."""
    codes, volts = [], []
    if len(tables) != len(expected):
        raise PartsError(f"{len(tables)} tables for {len(expected)} parts")
    for table, (first, last) in zip(tables, expected):
        part_codes = [round(code) for code in wrdata.column(table, "code")]
        if part_codes != list(range(first, last + 1)):
            raise PartsError(f"the part for codes {first} to {last} holds codes {_span(part_codes)}")
        codes += part_codes
        volts += wrdata.column(table, "vout")
    return codes, volts


def write(path, codes, volts):
    rows = ["code vout"] + [f"{code} {volt:.12e}" for code, volt in zip(codes, volts)]
    Path(path).write_text("\n".join(rows) + "\n")


def _span(codes):
    return f"{codes[0]} to {codes[-1]} ({len(codes)} in all)" if codes else "none"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.transfer_parts", description=__doc__)
    parser.add_argument("deck", type=Path, help="transfer deck with a line .param first_code=N last_code=M")
    parser.add_argument("--parts", type=int, default=4, help="ranges run side by side, one ngspice each")
    parser.add_argument("--out", type=Path, help="folder of the run (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        header, netlist = (Path(_needed(name)) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        out = args.out or Path(_needed("SIGNOFF_DIR"))
        expected = ranges(CODES, args.parts)
        runs = []
        for first, last in expected:
            folder = out / f"codes_{first}_{last}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(part_deck(args.deck, first, last, header, netlist))
            log = open(folder / "run.log", "w")
            runs.append((folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                                        stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)))
        failed, tables = [], []
        for folder, log, process in runs:
            code = process.wait()
            log.close()
            text = (folder / "run.log").read_text(errors="replace")
            errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
            print("\n".join(line for line in text.splitlines() if line.startswith("transfer:")))
            if code != 0 or errors or not (folder / "transfer.dat").exists():
                failed.append(f"{folder.name}: exit {code}, " + (errors[0].strip() if errors else "no table written"))
            else:
                tables.append(wrdata.read(folder / "transfer.dat"))
        if failed:
            raise PartsError("; ".join(failed))
        codes, volts = join(tables, expected)
        write(out / "transfer.dat", codes, volts)
    except (PartsError, wrdata.DataError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def _needed(name):
    if not os.environ.get(name):
        raise PartsError(f"${name} is not set; signoff sets it for a command bench")
    return os.environ[name]


if __name__ == "__main__":
    sys.exit(main())
