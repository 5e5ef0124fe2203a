#!/usr/bin/env python3
"""List every element of the analog blocks that is not a kit device or a wire estimate.

Exit 0 when there is none, 1 with one line a finding, 2 when the check can't run."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = Path("ihp-sg13g2", "libs.tech", "ngspice", "models")


class CheckError(Exception):
    pass


def kit_devices(pdk_root):
    """Subcircuit names that the kit's ngspice models define (sg13_lv_nmos, rppd, cap_cmim, ...)."""
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set, so the kit's devices are unknown")
    folder = Path(pdk_root) / KIT_MODELS
    names = set()
    for library in sorted(folder.glob("*.lib")):
        for line in library.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                names.add(words[1].lower())
    if not names:
        raise CheckError(f"no .subckt in {folder}/*.lib, so the kit's devices are unknown")
    return names


def logic_modules(rtl_folder):
    """Logic blocks that the analog netlists instantiate; synthesis makes them of standard cells."""
    names = set()
    for source in sorted(Path(rtl_folder).glob("*.sv")):
        names.update(name.lower() for name in re.findall(r"^\s*module\s+(\w+)", source.read_text(), re.M))
    return names


def logical_lines(text):
    """(line number, text) with continuation lines joined onto their element."""
    lines = []
    last = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and last is not None:
            lines[last] = (lines[last][0], lines[last][1] + " " + line[1:])
            continue
        lines.append((number, line))
        if line.strip() and not line.lstrip().startswith(("*", "$", "+")):
            last = len(lines) - 1
    return lines


def split_comment(line):
    body, _, comment = line.partition("$")
    return body.strip(), comment.strip().lower()


def subcircuits(text):
    return {words[1].lower() for words in (line.split() for line in text.splitlines())
            if len(words) >= 2 and words[0].lower() == ".subckt"}


def findings(path, text, allowed):
    """Each element in one netlist file that the rules refuse, as 'path:line: element: reason'."""
    found = []
    inside = False
    wire_block = False

    def refuse(number, body, reason):
        found.append(f"{path}:{number}: {body}: {reason}")

    for number, line in logical_lines(text):
        body, comment = split_comment(line)

        # comments and the wire-estimate heading
        if not body:
            wire_block = False
            continue
        if body.startswith("*"):
            wire_block = body.lstrip("* ").strip().lower() == "wire estimate"
            continue
        if body.startswith("+"):
            refuse(number, body, "continuation line with no element before it")
            continue

        # control lines
        words = body.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside or len(words) < 2:
                refuse(number, body, "unmatched or unnamed .subckt")
            inside = True
            continue
        if keyword == ".ends":
            if not inside:
                refuse(number, body, ".ends without .subckt")
            inside, wire_block = False, False
            continue
        if keyword.startswith("."):
            refuse(number, body, f"control line {words[0]} in a block netlist")
            continue

        # elements
        if not inside:
            refuse(number, body, "element outside any .subckt")
            continue
        positional = [word for word in words if "=" not in word]
        kind = keyword[0]
        if kind == "x":
            if len(positional) < 3:
                refuse(number, body, "garbled instance, no nodes or no subcircuit")
            elif positional[-1].lower() not in allowed:
                refuse(number, body, f"instance of {positional[-1]}, which is neither a kit device nor a block")
        elif kind == "c":
            if len(positional) != 4:
                refuse(number, body, "garbled capacitor")
            elif not (wire_block or "wire estimate" in comment):
                refuse(number, body, "bare capacitor that is not marked as a wire estimate (use the kit's cap_cmim)")
        elif kind == "r":
            refuse(number, body, "bare resistor, not a kit device (use rppd, rsil or rhigh)")
        elif kind in "vi":
            refuse(number, body, "ideal source")
        elif kind in "efghb":
            refuse(number, body, "controlled or behavioural source")
        elif kind in "sw":
            refuse(number, body, "ideal switch")
        else:
            refuse(number, body, f"element of kind {kind.upper()}, not a kit device")
    if inside:
        found.append(f"{path}: .subckt without .ends")
    return found


def check(paths, pdk_root, rtl_folder):
    if not paths:
        raise CheckError("no netlist to check")
    texts = {}
    for path in paths:
        try:
            texts[path] = Path(path).read_text()
        except OSError as error:
            raise CheckError(f"can't read {path}: {error.strerror}") from None
    allowed = kit_devices(pdk_root) | logic_modules(rtl_folder)
    for text in texts.values():
        allowed |= subcircuits(text)
    found = []
    for path, text in texts.items():
        found += findings(shown(path), text, allowed)
    return found


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/kit_devices.py", description=__doc__)
    parser.add_argument("netlists", nargs="*", type=Path,
                        help="block netlists (default: every spice/*.spice)")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the logic's SystemVerilog")
    args = parser.parse_args(argv)

    paths = args.netlists or sorted((ROOT / "spice").glob("*.spice"))
    try:
        found = check(paths, os.environ.get("PDK_ROOT"), args.rtl)
    except CheckError as error:
        print(f"scripts/kit_devices.py: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(line)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
