"""Transfer sweep in ranges of codes, run side by side, and their tables joined into one.

A range whose sweep stops part way (Newton, gmin and source stepping all failing at one
code) is resumed at that code from an operating point of its own, up to RESUMES times. The
codes solved before the stop are kept, since each passed the deck's check that its last
solve moved by under 3 uV."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import wrdata

CODES = 1024
RESUMES = 3
STOPPED = re.compile(r"(?m)^error: the sweep stopped after (\d+) codes")
PARTIAL = "transfer_partial.dat"
# how often the waiting parts are looked at; it bounds nothing
POLL_SECONDS = 1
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


def resumed_range(first, last, codes):
    """The range left after a part for first..last stopped once it had solved codes.

    The solved codes must be first, first + 1 and so on, and must stop short of last."""
    codes = [round(code) for code in codes]
    if not codes or codes != list(range(first, first + len(codes))):
        raise PartsError(f"the part for codes {first} to {last} stopped holding codes {_span(codes)}")
    if codes[-1] >= last:
        raise PartsError(f"the part for codes {first} to {last} says it stopped, yet holds every code")
    return codes[-1] + 1, last


def stopped_after(log_text):
    """How many codes a part's log says its sweep solved before it stopped; None if it says nothing."""
    found = STOPPED.findall(log_text)
    if len(found) > 1:
        raise PartsError("the log reports more than one stop")
    return int(found[0]) if found else None


def _start(folder, deck, first, last, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(part_deck(deck, first, last, header, netlist))
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL)
    return folder, log, process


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

        # ranges run side by side; a stopped range is resumed as soon as it stops
        active = [(first, last, 0, _start(out / f"codes_{first}_{last}", args.deck, first, last, header, netlist))
                  for first, last in expected]
        pieces, failed = [], []
        while active:
            done = next((run for run in active if run[3][2].poll() is not None), None)
            if done is None:
                time.sleep(POLL_SECONDS)
                continue
            active.remove(done)
            first, last, resumes, (folder, log, process) = done
            code = process.returncode
            log.close()
            text = (folder / "run.log").read_text(errors="replace")
            errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
            print("\n".join(line for line in text.splitlines() if line.startswith("transfer:")))
            if code == 0 and not errors and (folder / "transfer.dat").exists():
                pieces.append(((first, last), wrdata.read(folder / "transfer.dat")))
                continue
            solved = stopped_after(text)
            if solved and resumes < RESUMES and (folder / PARTIAL).exists():
                table = wrdata.read(folder / PARTIAL)
                following, _ = resumed_range(first, last, wrdata.column(table, "code"))
                print(f"transfer: codes {first} to {last} stopped at code {following}; resumed there")
                pieces.append(((first, following - 1), table))
                active.append((following, last, resumes + 1,
                               _start(out / f"codes_{following}_{last}", args.deck, following, last, header, netlist)))
                continue
            failed.append(f"{folder.name}: exit {code}, " + (errors[0].strip() if errors else "no table written"))
        if failed:
            raise PartsError("; ".join(failed))
        pieces.sort(key=lambda piece: piece[0])
        codes, volts = join([table for _, table in pieces], [piece_range for piece_range, _ in pieces])
        if codes != list(range(CODES)):
            raise PartsError(f"the parts hold codes {_span(codes)}, not every code from 0 to {CODES - 1}")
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
